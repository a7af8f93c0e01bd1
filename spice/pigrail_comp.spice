* pigrail_comp: PMOS-input StrongARM with an SR latch

.subckt pigrail_comp VIN VSS CKI INP INN BELOW BELOWB
* 1 pF on each gate holds the kick of each evaluation to a few millivolts, common mode; the
* reference side copies the divider's source impedance, about 112 kohm
xcinp INP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrref INN inng VSS sky130_fd_pr__res_high_po w=0.35 l=120
xcinn inng VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* clock inverter
xckp ckb CKI VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckn ckb CKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* tail, on while CKI is high; 3 um rather than 4 spends 5 fJ less a cycle (100 against 106 fJ at
* tt) for 56 ps more decision delay at slow (1.17 ns, against CKD's 1.8 ns), comp bench
xtail tail ckb VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair straight on the gates, so that the kick onto FB returns at reset and leaves no
* mean current in the divider; 4 x 0.3 um gives 7.5 mV of offset sigma (offset bench, 16 samples at
* tt), which the trim removes
xinp dp INP tail VIN sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn inng tail VIN sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regeneration; the side whose input is lower wins and goes to VIN
xlpp outp outn dp VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpn outn outp dn VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnp outp outn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn outn outp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VSS while CKI is low
xrdp dp ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrdn dn ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xrop outp ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xron outn ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* NOR latch: outp sets BELOW, outn clears it, both low holds it
xs1p s1 outn VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p BELOW BELOWB s1 VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n BELOW outn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs2n BELOW BELOWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr1p r1 outp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p BELOWB BELOW r1 VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n BELOWB outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr2n BELOWB BELOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends pigrail_comp
