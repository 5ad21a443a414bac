* thread-pi reduced net against the full rc net: {net} driven by {driver}, output {edge}
{stamp}
.lib {models} {corner}
.include {driver_netlist}
.include {net_netlist}
.temp {temperature}
.option {options}

{supplies}
vin in 0 pwl(0 {start_volts} 1 {start_volts})

* driver into the full net
xfull {full_driver_nodes} {driver}
xnet {net_nodes} {net}
{loads}
* driver into the pi
xpi {pi_driver_nodes} {driver}
cnear near_pi 0 {c_near}
rpi near_pi far_pi {r_pi}
cfar far_pi 0 {c_far}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{points}
quit
.endc
.end
