* a net without the driver pin that its check names
.subckt net_short in load
R0 in n1 8.93
R1 n1 load 8.93
C0 in 0 0.4f
C1 n1 0 0.8f
C2 load 0 0.4f
.ends
