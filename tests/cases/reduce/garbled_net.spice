* a net netlist cut short
.subckt net_short drv load
R0 drv n1 8.93
R1 n1 load 8.93
C0 drv 0 0.4f
