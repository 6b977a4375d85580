divider with the fixtures of the project
.include $ROOT/benches/fixtures.spice
.include $ROOT/spice/ota.spice
XLOAD OUT vtune_load
R1 IN OUT 1k
.end
