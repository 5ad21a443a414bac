* written by thread-pi prepare from magic's extraction of the kit layout (make build/netlist/sky130_fd_sc_hd__inv_1.sp)
* sky130_fd_sc_hd__inv_1 rc view extracted by magic
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 VGND VGND.t0 166.951
R1 Y.n0 Y.t1 235.56
R2 Y Y.t0 152.889
R3 Y Y.n0 2.22659
R4 Y.n0 Y 1.55202
R5 VPWR VPWR.t0 264.904
R6 A.n0 A.t1 230.576
R7 A A.n0 158.667
R8 A.n0 A.t0 158.275
R9 VPB VPB.t0 350.853
R10 VNB VNB.t0 1612.5
C0 A VGND 4.76828e-17
C1 A VNB 2.17589e-17
C2 A VPB 4.50618e-17
C3 A VPWR 4.57095e-17
C4 A Y 4.76047e-17
C5 A.n0 VNB 5.98523e-17
C6 A.t0 VNB 1.97578e-17
C7 A.t1 VNB 3.16361e-17
C8 VGND VNB 2.08903e-16
C9 VGND Y 9.9856e-17
C10 VGND.t0 VNB 3.53096e-17
C11 VPB VGND 1.31868e-17
C12 VPB VNB 1.2672e-16
C13 VPB Y 1.77441e-17
C14 VPB.t0 VNB 2.12256e-16
C15 VPWR VGND 3.40115e-17
C16 VPWR VNB 1.64444e-16
C17 VPWR VPB 6.64928e-17
C18 VPWR Y 1.27594e-16
C19 VPWR.t0 VNB 4.13738e-17
C20 Y VNB 2.94693e-17
C21 Y.n0 VNB 2.96097e-17
C22 Y.t0 VNB 1.46034e-17
C23 Y.t1 VNB 2.24165e-17
.ends
