* thread-pi capacitance of a disabled output: {cell} {pin}, {state}
{stamp}
.lib {models} {corner}
.include {netlist}
.temp {temperature}
.option {options}

{supplies}
{holds}
* one full cycle first, then the measured rising and falling edges
vz {pin_node} 0 dc 0 pwl({wave}) ac 1
xdut {dut_nodes} {cell}

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran rise integ i(vz) from={rise_from} to={rise_to}
meas tran fall integ i(vz) from={fall_from} to={fall_to}
echo "result tran rise=$&rise fall=$&fall"
destroy all

* small-signal capacitance at each bias of the pin
foreach bias {biases}
  alter vz dc = $bias
  ac lin 1 {frequency} {frequency}
  let capacitance = imag(-i(vz)) / (2 * pi * {frequency})
  echo "result ac $bias capacitance=$&capacitance"
  destroy all
end
quit
.endc
.end
