* thread-pi {driver} into a lumped load for {net}: slew {slew}, load {load}, output {edge}
{stamp}
.lib {models} {corner}
.include {driver_netlist}
.temp {temperature}
.option {options}

{supplies}
vin in 0 pwl({input})

xdriver {driver_nodes} {driver}
cload out 0 {farads}

.control
set num_threads=1
tran {step} {stop} 0 {largest_step}
{measures}
quit
.endc
.end
