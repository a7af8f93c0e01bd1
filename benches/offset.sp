pigrail_comp input offset, slow ramp on the feedback tap

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail_comp.spice
.param vdd=1.8

vsupply vin 0 {vdd}

* clock, as pigrail_phase delivers it
vclock clock_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clock_source clock_in 50
xclock1n clock_mid clock_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock1p clock_mid clock_in vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock2n cki clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock2p cki clock_mid vin vin sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* reference through 1 kohm
vreference reference_source 0 0.45
rreference reference_source inn 1k

* tap as pigrail_divider presents it, two 220 kohm halves with the 1 pF speed-up capacitor,
* which with the comparator's own 1 pF makes a compensated divider, so a slow ramp has no lag.
* the tap rises from 405 to 495 mV over 300 cycles, 0.3 mV a cycle
vfeedback feedback_source 0 pwl(0 0.810 100n 0.810 6.1u 0.990)
xfeedtop feedback_source inp 0 sky130_fd_pr__res_high_po w=1.41 l=951.4
xfeedbottom inp 0 0 sky130_fd_pr__res_high_po w=1.41 l=951.4
xspeedup inp feedback_source sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* BELOW into a register's input, as pigrail_ctrl loads it
xload 0 below 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcomp vin 0 cki inp inn below below_n pigrail_comp

.control
save v(vin) v(cki) v(below) v(inp) v(inn)
tran 20p 6.1u 0 50p
let half = v(vin)[0]/2

* the first decision with the tap above the reference clears BELOW
meas tran flip when v(below)=$&half fall=1 td=110n
let edge = 5n + floor((flip - 5n)/20n)*20n + 0.3n
meas tran tap_at_edge find v(inp) at=$&edge
meas tran reference_at_edge find v(inn) at=$&edge
let offset_mv = 1000*(tap_at_edge - reference_at_edge)
echo offset_mv = $&offset_mv
.endc
.end
