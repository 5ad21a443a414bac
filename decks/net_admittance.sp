* thread-pi driving-point admittance of {net}, load pins open
{stamp}
.include {net_netlist}

vdrv drv 0 dc 0 ac 1
xnet {nodes} {net}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {points_per_decade} {start} {stop}
wrdata admittance.wrdata v(drv) i(vdrv)
let points = length(frequency)
echo "result sweep points=$&points"
quit
.endc
.end
