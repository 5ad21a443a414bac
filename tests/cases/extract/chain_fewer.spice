* the same wire in three sections, one fewer than drawn

.subckt chain drv load
R0 drv chain.j1 5.95238
R1 chain.j1 chain.j2 5.95238
R2 chain.j2 load 5.95238
C0 drv 0 0.284391f
C1 chain.j1 0 0.568781f
C2 chain.j2 0 0.568781f
C3 load 0 0.284391f
.ends
