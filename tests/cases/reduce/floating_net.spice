* a net whose node n2 no resistor reaches
.subckt net_short drv load
R0 drv n1 8.93
R1 n1 load 8.93
C0 drv 0 0.4f
C1 n1 0 0.8f
C2 load 0 0.4f
C3 n2 0 0.1f
.ends
