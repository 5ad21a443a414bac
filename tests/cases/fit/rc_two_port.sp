* second calculation of the two-port converter: 100 Ohm from port 1 to port 2, 1 pF from port 2 to ground
v1 port1 0 dc 0 ac 1
v2 port2 0 dc 0 ac 0
rseries port1 port2 100
cshunt port2 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1g 1g
wrdata port1.wrdata v(port1) v(port2) i(v1) i(v2)
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac lin 1 1g 1g
wrdata port2.wrdata v(port1) v(port2) i(v1) i(v2)
quit
.endc
.end
