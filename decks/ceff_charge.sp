* thread-pi ramp behind a resistor into the pi of {net}, output {edge}
{stamp}
* the input's threshold crossing lies at {origin} s
vsrc src 0 pwl({source})
rd src near {rd}
cnear near 0 {c_near}
rpi near far {r_pi}
cfar far 0 {c_far}

.control
set num_threads=1
tran {step} {stop} 0 {step}
{measures}
quit
.endc
.end
