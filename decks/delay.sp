* thread-pi delay and transition: {cell} {related} to {pin}, output {edges}{state}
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

.control
set num_threads=1
{points}
quit
.endc
.end
