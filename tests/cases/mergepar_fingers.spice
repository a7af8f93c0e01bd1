* flat extraction of a small stage, written for the merge tests
.subckt stage VIN VOUT VSS G
X0 VOUT G c1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=3 w=5 l=0.15
X1 c1 G VOUT VSS sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1.5k ps=5 w=5 l=0.15
X2 VOUT G c1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=3
+ w=5 l=0.15
X3 VOUT G c1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=0.5 ps=3 w=2.5 l=0.15
X4 VIN G c1 VIN sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X5 c1 c2 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 c1 c2 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X7 c2 c1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 c1 VSS 1.5e-15
.ends stage
