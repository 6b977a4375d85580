divider with a run length parameter
.param holds=1
.param rest=2
R1 IN OUT 1k
.end
