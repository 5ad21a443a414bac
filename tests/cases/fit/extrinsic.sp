* extrinsic network of the semianalytical BSIM3v3 extraction, section II-A, around a
* linear intrinsic core; rg, rd, ls, ld and lg hold the values that the fit must recover
.subckt extrinsic p1 p2
lg p1 g1 205p
rg g1 g 80
ld p2 d1 204p
rd d1 d 35
ls s 0 53p
cgs g s 100f
cgd g d 30f
cds d s 20f
gm d s g s 20m
rds d s 500
.ends
