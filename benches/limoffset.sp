pigrail_limcomp input offset, slow ramp of VLIM through the limiter's sense divider

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail_limcomp.spice
.include ../spice/pigrail_limit.spice
.param vdd=1.8

vsupply vin 0 {vdd}

* the comparator's own ammeter, for its energy a cycle
vcompsupply vin vin_comp 0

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

* VLIM through 10 ohm, read by pigrail_limit as in pigrail. It rises from 1.66 to 1.86 V over
* 300 cycles, 0.67 mV a cycle at VLIM and 0.17 mV at the comparator's input
vlimit limit_source 0 pwl(0 1.66 100n 1.66 6.1u 1.86)
rlimit limit_source vlim 10
xlimfb vlim 0 limfb pigrail_limit

* LIM_N into the pass device's gate, 10 um of pfet_01v8
xload vin lim_n vin vin sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcomp vin_comp 0 cki limfb inn limit_low lim_n pigrail_limcomp

.control
save v(vin) v(cki) v(limit_low) v(limfb) v(inn) v(xcomp.inng) v(vlim) i(vcompsupply)
tran 20p 6.1u 0 50p
let half = v(vin)[0]/2

* energy over 40 cycles of steady low readings, after the first few
meas tran supply_charge integ i(vcompsupply) from=105n to=905n
let energy_fj = supply_charge*v(vin)[0]/40*1e15

* the first decision with VLIM above its threshold clears BELOW
meas tran flip when v(limit_low)=$&half fall=1 td=110n
let edge = 5n + floor((flip - 5n)/20n)*20n + 0.3n
meas tran tap_at_edge find v(limfb) at=$&edge
meas tran gate_at_edge find v(xcomp.inng) at=$&edge
meas tran reference_at_edge find v(inn) at=$&edge
meas tran vlim_at_edge find v(vlim) at=$&edge

* offset between the two gates, and the threshold's error at VLIM against 3.91 times the
* reference, which adds the divider's mismatch and the kick to it
let offset_mv = 1000*(tap_at_edge - gate_at_edge)
let vlim_offset_mv = 1000*(vlim_at_edge - 3.91*reference_at_edge)
let vlim_threshold_v = vlim_at_edge
echo offset_mv = $&offset_mv
echo vlim_offset_mv = $&vlim_offset_mv
echo vlim_threshold_v = $&vlim_threshold_v
echo energy_fj = $&energy_fj
.endc
.end
