* a 20 um metal1 wire in four sections of 5 um

.subckt chain drv load
R0 drv chain.j1 4.46429
R1 chain.j1 chain.j2 4.46429
R2 chain.j2 chain.j3 4.46429
R3 chain.j3 load 4.46429
C0 drv 0 0.213293f
C1 chain.j1 0 0.426586f
C2 chain.j2 0 0.426586f
C3 chain.j3 0 0.426586f
C4 load 0 0.213293f
.ends
