* pigrail_core: 3:5 switched-capacitor stage with its drivers, flying capacitors and decaps

* floating gate driver for a bootstrapped switch
* T and B are the bootstrap capacitor's plates and the driver lives between them. The capacitor
* charges from VDD, the limited supply, so that nothing between the plates sees more than about
* 1.8 V at the top of the input range. Every device driven from SET (VSS..VIN) reaches Z or ZB
* through a cascode held at VDD, so its own terminals stay below VDD while Z and ZB ride on T.
.subckt pigrail_boot VDD VSS SET T B G
* charge path, closed while G sits at B; well on T since T rises above VDD
xcharge VDD G T T sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* state latch, ZB pull-up long so that the reset wins
xlatchpz Z ZB T T sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatchnz Z ZB B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatchpb ZB Z T T sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatchnb ZB Z B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set, pulling Z to B through its cascode; the follower lifts ZB while B is still low
xset zs SET B VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsetc Z VDD zs VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsetup VDD SET zu VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetupc ZB VDD zu VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow reset, driven between VDD and B; lvt because it has only VDD - VOUT of drive
xrstp RST SET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn RST SET B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset ZB RST B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* finishes the reset: once the kick has lifted Z towards T its drive is about VDD, where xreset
* has only VDD - B and left ZB near B + |Vtp| for 5 ns at ss and cold on the extraction. 2 um
* adds about 3 fF to Z against the kick's 75 fF
xzreset ZB Z B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast reset from ground; the pmos on B stops ZB at about B + |Vtp| and the middle nfet
* keeps the lower one within VDD while ZB sits at T
xrgp RG SET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrgn RG SET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastp K1 B ZB T sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfastc K1 VDD K2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfastn K2 RG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the stack's middle within a tenth of a volt of VSS when RG falls
xk2 K2 VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* reset kick into Z; a move of B or T only pushes Z further into the state that it holds.
* 6 x 6 um outweighs the 20 to 25 fF of drawn wiring on Z, which made the reset late
xkick RG Z sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* gate buffer from Z, taper 1:3
xbufp1 Z2 Z T T sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbufn1 Z2 Z B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbufp2 Z3 Z2 T T sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufn2 Z3 Z2 B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp3 G Z3 T T sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbufn3 G Z3 B VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends pigrail_boot

* inverter from VSS..VDD logic to a VOUT..VDD swing
* pull-down is lvt because it has only VDD - VOUT of gate drive
.subckt pigrail_shift VDD VOUT VSS IN OUT
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xn OUT IN VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends pigrail_shift

.subckt pigrail_core VIN VOUT VSS PHA PHB PRE_N LIM_N VLIM RUN

* start-up precharge of VOUT, current-limited by length: about 2 mA at tt, 1.4 mA at ss and cold
xpre VOUT PRE_N VIN VIN sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58

* limited supply of the drivers and bootstraps, about 1.76 V at the top of the input range and
* VIN below it. The pass device is on for a whole cycle after each low reading of the limiter's
* comparator, so its 10 um sets a step of about 35 mV on the 600 pF at 1.95 V and a drop of
* about 40 mV at 1.7 V and 50 MHz of pulses
xlimp VLIM LIM_N VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlimdec VSS VLIM VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 m=400 ad=14.5 as=14.5 pd=100.58 ps=100.58

* phase A drivers from VLIM, taper about 1:3 into 58 um of SA4 and SA5 and 41 um of SA2 and SA3
xa1p na1 PHA VLIM VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xa1n na1 PHA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2p ga45 na1 VLIM VIN sky130_fd_pr__pfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
xa2n ga45 na1 VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
xa23 VLIM VOUT VSS na1 ga23 pigrail_shift
* the shifter's pull-down has only VLIM - VOUT of drive and left SA2 and SA3 on into phase B at
* ss and cold. This one pulls their gates to C1 bottom, about 0.2 VIN in the dead time, and follows
* it up to VOUT in phase B; 8 um takes them from VLIM to 0.5 V in the 1 ns dead time
xa23dn ga23 na1 c1b VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* phase B drivers from VLIM, SB1, SB3 and SB4 gates active low. SB1 and SB3 keep 0.19 V of
* gate-source below their threshold at 1.95 V, which leaves them under a microampere at ff and hot
xb1p nb1 PHB VLIM VIN sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb1n nb1 PHB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
xb2p pb2 nb1 VLIM VIN sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xb2n pb2 nb1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.88 as=1.88 pd=13.58 ps=13.58
xb3p gb134 pb2 VLIM VIN sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xb3n gb134 pb2 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* SA1 bootstrap, bottom plate pulled to VOUT by the boosted gate itself. The pull-down is weak,
* so that it draws little from VOUT through the pull-up before the driver has reset
xboota1 VLIM VSS ga45 ta1 ba1 gsa1 pigrail_boot
xcba1 ta1 ba1 sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xbotup VOUT gsa1 ba1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbotdn ba1 na1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SB2 and SB5 share one bootstrap riding on C3 bottom, which sits at VSS in phase A and at
* VOUT with C1 bottom in phase B; riding on C1 bottom would charge it only to VIN - X
* set straight from PHB, so that the gate is up before C3 bottom lifts the top plate above
* VLIM; a late gate leaves the charge device on and bleeds the top plate back to VLIM
xbootb VLIM VSS PHB tb c3b gsb pigrail_boot
xcbb tb c3b sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* power switches, widths from pigrail.sizing at slow_hot, SA4 and SA5 at twice the balance so
* that C2 and C3 bottom stay within about 0.12 V of VSS in phase A
xsa1 c1t gsa1 VOUT VSS sky130_fd_pr__nfet_01v8 w=39.55 l=0.15 ad=11.47 as=11.47 pd=79.68 ps=79.68 $ 36.8 ohm
xsa2 c1b ga23 c2t VSS sky130_fd_pr__nfet_01v8 w=19.79 l=0.15 ad=5.74 as=5.74 pd=40.16 ps=40.16 $ 73.6 ohm
xsa3 c1b ga23 c3t VSS sky130_fd_pr__nfet_01v8 w=19.79 l=0.15 ad=5.74 as=5.74 pd=40.16 ps=40.16 $ 73.6 ohm
xsa4 c2b ga45 VSS VSS sky130_fd_pr__nfet_01v8 w=27.63 l=0.15 ad=8.01 as=8.01 pd=55.84 ps=55.84 $ 36.8 ohm
xsa5 c3b ga45 VSS VSS sky130_fd_pr__nfet_01v8 w=27.63 l=0.15 ad=8.01 as=8.01 pd=55.84 ps=55.84 $ 36.8 ohm
xsb1 c1t gb134 VIN VIN sky130_fd_pr__pfet_01v8 w=105.05 l=0.15 ad=30.46 as=30.46 pd=210.68 ps=210.68 $ 36.8 ohm
xsb2 c1b gsb VOUT VSS sky130_fd_pr__nfet_01v8 w=39.55 l=0.15 ad=11.47 as=11.47 pd=79.68 ps=79.68 $ 36.8 ohm
xsb3 c2t gb134 VIN VIN sky130_fd_pr__pfet_01v8 w=52.52 l=0.15 ad=15.23 as=15.23 pd=105.62 ps=105.62 $ 73.6 ohm
xsb4 c2b gb134 c3t VIN sky130_fd_pr__pfet_01v8 w=82.58 l=0.15 ad=23.95 as=23.95 pd=165.74 ps=165.74 $ 73.6 ohm
xsb5 c3b gsb VOUT VSS sky130_fd_pr__nfet_01v8 w=19.77 l=0.15 ad=5.73 as=5.73 pd=40.12 ps=40.12 $ 73.6 ohm

* flying-capacitor hold while pigrail_ctrl is not running (RUN low: reset, EN low, precharge).
* Left floating for tens of microseconds at ff and hot, SB1 and SB3 leak microamperes into C1 and
* C2 top and charge C1 to VIN, and the next precharge lifts C1 top above VIN. The hold empties
* every capacitor, so that the first pulse after any precharge starts as a cold start does.
* the inverter's nmos sees all of RUN, that is VIN, from gate to drain, so HOLD must not dip
* below VSS: the stage's edges coupled 40 mV into it through the drawn wiring with a 2 um
* pull-down alone, hence 4 um and about 140 fF of gate to VSS
xholdp hold RUN VLIM VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdn hold RUN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholddec VSS hold VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* across each capacitor, empty within about 0.3 us at ff from a full VIN on C1. C1 and C2 top
* reach VIN and a little above, so a cascode on VLIM keeps the device on HOLD within its rating.
* The drain junctions add a few femtofarads to the flying nodes
xholdk1 c1t VLIM c1hold VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xholdc1 c1hold hold c1b VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xholdk2 c2t VLIM c2hold VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xholdc2 c2hold hold c2b VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xholdc3 c3t hold c3b VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* C2 and C3 bottom to VSS, which keeps those pairs below VLIM less a threshold against the leakage
* of SB3, so the devices across them stay on. C1 bottom follows VOUT through xa23dn. Weak, since
* in the precharge SA2 and SA3 pass current from VOUT into C2 and C3 top, which then sets C2 and C3
* at the current times the resistance across them, some tens of millivolts
xholdb2 c2b hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xholdb3 c3b hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* flying capacitors, 30 x 30 um units, 44 : 22 : 22 from |a_c| = 0.4 : 0.2 : 0.2
* bottom plates on the node that swings least (C1 bottom, C3 bottom)
xc1 c1t c1b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44
xc2 c2t c2b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
xc3 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22

* output decap beside the array, never under it, 1.2 nF
xdecout VSS VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 m=800 ad=14.5 as=14.5 pd=100.58 ps=100.58
* local input decap, 0.1 nF
xdecin VSS VIN VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 m=60 ad=14.5 as=14.5 pd=100.58 ps=100.58

* wire estimates: MIM bottom plates at 12.4 aF/um2 and 41 aF/um of edge, 16 fF a unit, plus routing
cw1b c1b VSS 760f
cw2b c2b VSS 400f
cw3b c3b VSS 400f
cw1t c1t VSS 40f
cw2t c2t VSS 40f
cw3t c3t VSS 40f
cwba1 ba1 VSS 5f
cwgb gb134 VSS 30f
cwlim VLIM VSS 20f
cwhold hold VSS 10f
.ends pigrail_core
