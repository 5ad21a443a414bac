* ebufn_4 into a lumped capacitor on z at slews and loads off the written grid, one straight ramp a point
.lib {models} tt
.include {netlist}
.temp 25
.option method=gear reltol=1e-4

vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
va a 0 pwl(0 {a_from} 20p {a_from} 70p {a_to} 10n {a_to})
vte te_b 0 pwl(0 {te_b_from} 20p {te_b_from} 70p {te_b_to} 10n {te_b_to})
cload z 0 1f
xdut a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_4
{initial}

.control
set num_threads=1
foreach load {loads}
  alter cload c=$load
  foreach slew {slews}
    * the ramp starts at 20 ps and runs full swing in slew / 0.6, so its 20% to 80% time is the slew
    let finish = 20p + $slew / 0.6
    alter @va[pwl] = [ 0 {a_from} 20p {a_from} $&finish {a_to} 10n {a_to} ]
    alter @vte[pwl] = [ 0 {te_b_from} 20p {te_b_from} $&finish {te_b_to} 10n {te_b_to} ]
    tran 0.05p 2n 0 0.5p
    meas tran edge when v({input})=0.9 {input_edge}=1
    meas tran middle when v(z)=0.9 {edge}=1
    meas tran low when v(z)=0.36 {edge}=1
    meas tran high when v(z)=1.44 {edge}=1
    let delay = middle - edge
    let transition = abs(high - low)
    echo "second point slew=$slew load=$load delay=$&delay transition=$&transition"
  end
end
quit
.endc
.end
