* thread-pi pin capacitance: {cell} {pin}, rc view against the plain netlist with the extracted diffusion geometry
{stamp}
.lib {models} {corner}
.include {probe_views}
.temp {temperature}
.option {options}

{grounds}
vrc probe_rc 0 dc {bias} ac 1
vplain probe_plain 0 dc {bias} ac 1
xrc {rc_nodes} {cell}_rc_probe
xplain {plain_nodes} {cell}_plain_probe

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let rc = imag(-i(vrc)) / (2 * pi * {frequency})
let plain = imag(-i(vplain)) / (2 * pi * {frequency})
echo "result ac rc=$&rc plain=$&plain"
quit
.endc
.end
