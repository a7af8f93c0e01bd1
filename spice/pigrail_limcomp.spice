* pigrail_limcomp: comparator of the limited driver supply, a dynamic-bias double-tail latch

.subckt pigrail_limcomp VIN VSS CKI INP INN BELOW BELOWB
* 1 pF on the sensed gate, as pigrail_limit's top capacitor expects. The reference gate carries
* that top capacitor's copy as well, so that both gates take the same kick from the tail; it sits
* behind 112 kohm so that the kick stays off the shared VREF
xcinp INP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrref INN inng VSS sky130_fd_pr__res_high_po w=0.35 l=120
xcinn inng VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcmatch inng VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* clock inverter
xckp ckb CKI VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckn ckb CKI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail charge: the tank fills from VIN while CKI is low and is the pair's only supply while it is
* high, so the pair slows into weak inversion as the tank falls and never reaches full inversion.
* 26 fF still decides at ss, -20 C and 1.8 V and keeps ff at 1.9 V under the main comparator's energy
xcharge tank CKI VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtank tank VSS sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xtail tail ckb tank VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair of 60 um2 each for 2 mV of offset sigma. Low-threshold devices, since a long pfet_01v8
* needs about 1 V of gate drive and the tank leaves little above 0.45 V, though their mismatch is
* nearly twice the standard device's. Wells on VIN, so that their gate-to-body capacitance stays
* off the tail and out of the tank's charge
xinp dp INP tail VIN sky130_fd_pr__pfet_01v8_lvt w=24 l=2.5 ad=3.48 as=6.96 pd=24.58 ps=49.16
xinn dn inng tail VIN sky130_fd_pr__pfet_01v8_lvt w=24 l=2.5 ad=3.48 as=6.96 pd=24.58 ps=49.16

xrdp dp ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn dn ckb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, outputs high while CKI is low. The integrated nodes start it once they pass an
* nmos threshold, so it needs no clocked tail; the faster side, the lower input, falls. Its input
* devices are low-threshold so that it starts at ss and cold, and 1 um2 each keeps their mismatch
* under the first stage's gain
xmp sp dp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn sn dn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnp outp outn sp VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlnn outn outp sn VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlpp outp outn VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlpn outn outp VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrop outp CKI VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xron outn CKI VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffers, so that the latch's state never loads one side of the second stage more than the other
xbpp setp outp VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpn setp outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnp setn outn VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbnn setn outn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR latch: setp sets BELOW, setn clears it, both low holds it
xs1p s1 setn VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p BELOW BELOWB s1 VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n BELOW setn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2n BELOW BELOWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr1p r1 setp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2p BELOWB BELOW r1 VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1n BELOWB setp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr2n BELOWB BELOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pigrail_limcomp
