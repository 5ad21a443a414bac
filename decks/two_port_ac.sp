* thread-pi two-port ac sweep: {title}
{stamp}
{models}
.include {netlist}
.temp {temperature}
.option {options}

{supplies}
v1 port1 0 dc {bias} ac 1
v2 port2 0 dc {bias} ac 0
x1 {nodes} {subcircuit}
{transfer}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{operating_point}
ac dec {points_per_decade} {start} {stop}
wrdata port1.wrdata v(port1) v(port2) i(v1) i(v2)
alter @v1[acmag] = 0
alter @v2[acmag] = 1
ac dec {points_per_decade} {start} {stop}
wrdata port2.wrdata v(port1) v(port2) i(v1) i(v2)
let points = length(frequency)
echo "result sweep points=$&points{bias_results}"
quit
.endc
.end
