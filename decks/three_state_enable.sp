* thread-pi three-state enable: {cell} {related} to {pin}, output {edge}{state}
{stamp}
.lib {models} {corner}
.include {netlist}
.temp {temperature}
.option {options}

{supplies}
{sides}
vin {related_node} 0 pwl(0 {start_volts} 1 {start_volts})
cload {pin_node} 0 {first_load}
xdut {dut_nodes} {cell}

* the output is held at the far rail while disabled, and let go before the edge
vpull pull_rail 0 {rail_volts}
spull {pin_node} pull_rail pull_control 0 pull_switch
vpull_control pull_control 0 pwl(0 1 1 1)
.model pull_switch sw vt=0.5 vh=0 ron=1 roff=1e12

.control
set num_threads=1
{points}
quit
.endc
.end
