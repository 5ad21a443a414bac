* thread-pi three-state disable: {cell} {related} to {pin}, output {edge}{state}
{stamp}
.lib {models} {corner}
.include {netlist}
.temp {temperature}
.option {options}

{supplies}
{sides}
vin {related_node} 0 pwl(0 {start_volts} 1 {start_volts})
xdut {dut_nodes} {cell}

* the output held a tenth of the swing from the rail it is driven to, so
* the output devices keep conducting until they turn off
vhold {pin_node} 0 {hold_volts}

.control
set num_threads=1
* the channel currents of the devices on the output time the edge, not
* the holding source, whose current carries the wiring's coupling to it
save all {currents}
{points}
quit
.endc
.end
