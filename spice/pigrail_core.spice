* pigrail_core: 3:5 switched-capacitor stage with its drivers, flying capacitors and decaps

* floating gate driver for a bootstrapped switch
* T and B are the bootstrap capacitor's plates and the driver lives between them, so no gate
* sees more than T - B, about VIN. SET (VSS..VIN) sets it. The slow reset's gate swings between
* B and VIN and the fast reset is a cascoded stack, because the reset node sits at up to B + VIN.
.subckt pigrail_boot VIN VSS SET T B G
* charge path, closed while G sits at B; well on T since T rises above VIN
xcharge VIN G T T sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* state latch, ZB pull-up long so that the reset wins
xlatchpz Z ZB T T sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatchnz Z ZB B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatchpb ZB Z T T sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatchnb ZB Z B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set, with a follower that lifts ZB while B is still low; the follower is off once ZB rides
* above VIN
xset Z SET B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsetup VIN SET ZB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow reset, driven between VIN and B; lvt because it has only VIN - VOUT of drive
xrstp RST SET VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn RST SET B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset ZB RST B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* fast reset from ground; the pmos on B stops ZB at about B + |Vtp| and the middle nfet
* keeps the lower one within VIN while ZB sits at T
xrgp RG SET VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrgn RG SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfastp K1 B ZB T sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfastc K1 VIN K2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfastn K2 RG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset kick into Z; a move of B or T only pushes Z further into the state that it holds
xkick RG Z sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* gate buffer from Z, taper 1:3
xbufp1 Z2 Z T T sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbufn1 Z2 Z B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufp2 Z3 Z2 T T sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn2 Z3 Z2 B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp3 G Z3 T T sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbufn3 G Z3 B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends pigrail_boot

* inverter from VSS..VIN logic to a VOUT..VIN swing
* pull-down is lvt because it has only VIN - VOUT of gate drive
.subckt pigrail_shift VIN VOUT VSS IN OUT
xp OUT IN VIN VIN sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn OUT IN VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends pigrail_shift

.subckt pigrail_core VIN VOUT VSS PHA PHB PRE_N

* start-up precharge of VOUT, current-limited by length: about 2 mA at tt, 1.4 mA at ss and cold
xpre VOUT PRE_N VIN VIN sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* phase A drivers, taper about 1:3 into 28 um of SA4 and SA5 and 40 um of SA2 and SA3
xa1p na1 PHA VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xa1n na1 PHA VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa2p ga45 na1 VIN VIN sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xa2n ga45 na1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xa23 VIN VOUT VSS na1 ga23 pigrail_shift

* phase B drivers, SB1, SB3 and SB4 gates active low, 244 um of pfet gate
xb1p nb1 PHB VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb1n nb1 PHB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
xb2p pb2 nb1 VIN VIN sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xb2n pb2 nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.88 as=1.88 pd=13.58 ps=13.58
xb3p gb134 pb2 VIN VIN sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xb3n gb134 pb2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* SA1 bootstrap, bottom plate pulled to VOUT by the boosted gate itself
xboota1 VIN VSS ga45 ta1 ba1 gsa1 pigrail_boot
xcba1 ta1 ba1 sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xbotup VOUT gsa1 ba1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbotdn ba1 na1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SB2 and SB5 share one bootstrap riding on C3 bottom, which sits at VSS in phase A and at
* VOUT with C1 bottom in phase B; riding on C1 bottom would charge it only to VIN - X
* set straight from PHB, so that the gate is up before C3 bottom lifts the top plate above
* VIN; a late gate leaves the charge device on and bleeds the top plate back to VIN
xbootb VIN VSS PHB tb c3b gsb pigrail_boot
xcbb tb c3b sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* power switches, widths from pigrail.sizing at slow_hot
xsa1 c1t gsa1 VOUT VSS sky130_fd_pr__nfet_01v8 w=41.44 l=0.15 ad=12.02 as=12.02 pd=83.46 ps=83.46 $ 35.1 ohm
xsa2 c1b ga23 c2t VSS sky130_fd_pr__nfet_01v8 w=20.73 l=0.15 ad=6.01 as=6.01 pd=42.04 ps=42.04 $ 70.3 ohm
xsa3 c1b ga23 c3t VSS sky130_fd_pr__nfet_01v8 w=20.73 l=0.15 ad=6.01 as=6.01 pd=42.04 ps=42.04 $ 70.3 ohm
xsa4 c2b ga45 VSS VSS sky130_fd_pr__nfet_01v8 w=14.47 l=0.15 ad=4.2 as=4.2 pd=29.52 ps=29.52 $ 70.3 ohm
xsa5 c3b ga45 VSS VSS sky130_fd_pr__nfet_01v8 w=14.47 l=0.15 ad=4.2 as=4.2 pd=29.52 ps=29.52 $ 70.3 ohm
xsb1 c1t gb134 VIN VIN sky130_fd_pr__pfet_01v8 w=110.06 l=0.15 ad=31.92 as=31.92 pd=220.7 ps=220.7 $ 35.1 ohm
xsb2 c1b gsb VOUT VSS sky130_fd_pr__nfet_01v8 w=41.44 l=0.15 ad=12.02 as=12.02 pd=83.46 ps=83.46 $ 35.1 ohm
xsb3 c2t gb134 VIN VIN sky130_fd_pr__pfet_01v8 w=55.03 l=0.15 ad=15.96 as=15.96 pd=110.64 ps=110.64 $ 70.3 ohm
xsb4 c2b gb134 c3t VIN sky130_fd_pr__pfet_01v8 w=86.52 l=0.15 ad=25.09 as=25.09 pd=173.62 ps=173.62 $ 70.3 ohm
xsb5 c3b gsb VOUT VSS sky130_fd_pr__nfet_01v8 w=20.72 l=0.15 ad=6.01 as=6.01 pd=42.02 ps=42.02 $ 70.3 ohm

* flying capacitors, 30 x 30 um units, 44 : 22 : 22 from |a_c| = 0.4 : 0.2 : 0.2
* bottom plates on the node that swings least (C1 bottom, C3 bottom)
xc1 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44
xc2 c2t c2b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
xc3 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* output decap beside the array, never under it, 1.2 nF
xdecout VSS VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 m=800 ad=14.5 as=14.5 pd=100.58 ps=100.58
* local input decap, 0.1 nF
xdecin VSS VIN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 m=60 ad=14.5 as=14.5 pd=100.58 ps=100.58
.ends pigrail_core
