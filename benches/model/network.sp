admittances of the filter network alone
XNET X FILT G filter_network
VX X 0 dc 0 ac 1
VF FILT 0 dc 0 ac 0
VG G 0 0

.control
set wr_singlescale
set wr_vecnames
ac dec 10 10 10g
wrdata network_x.txt i(vx) i(vf) i(vg)
alter vx ac = 0
alter vf ac = 1
ac dec 10 10 10g
wrdata network_filt.txt i(vx) i(vf) i(vg)
.endc
.end
