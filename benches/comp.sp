pigrail_comp block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/pigrail_comp.spice
.param vdd=1.8

* supplies
vsupply vin 0 {vdd}
vlogic vlogic 0 {vdd}

* clock, as pigrail_phase delivers it
vclock clock_source 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rclock clock_source clock_in 50
xclock1n clock_mid clock_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock1p clock_mid clock_in vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock2n cki clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclock2p cki clock_mid vlogic vlogic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* flop clock, 1.5 ns after CKI
vdelayed delayed_source 0 pulse(0 {vdd} 6.5n 200p 200p 9.8n 20n)
rdelayed delayed_source delayed_in 50
xdelayed1n delayed_mid delayed_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelayed1p delayed_mid delayed_in vlogic vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelayed2n ckd delayed_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelayed2p ckd delayed_mid vlogic vlogic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* reference
vreference reference_source 0 0.45
rreference reference_source inn 1k

* feedback tap as pigrail_divider presents it: a source at VOUT level through two 220 kohm
* halves of res_high_po, with the divider's 1 pF speed-up capacitor from VOUT to the tap
* each difference is held for four cycles and changes 3 ns after a clock edge:
* -2 (preset), +2, -2, +2, -2, +20, -20, +20, -20, -2, +2 mV at the tap
vfeedback feedback_source 0 pwl(0 0.896 68n 0.896 68.1n 0.904 148n 0.904 148.1n 0.896
+ 228n 0.896 228.1n 0.904 308n 0.904 308.1n 0.896 388n 0.896 388.1n 0.940
+ 468n 0.940 468.1n 0.860 548n 0.860 548.1n 0.940 628n 0.940 628.1n 0.860
+ 708n 0.860 708.1n 0.896 788n 0.896 788.1n 0.904)
xfeedtop feedback_source inp 0 sky130_fd_pr__res_high_po w=1.41 l=951.4
xfeedbottom inp 0 0 sky130_fd_pr__res_high_po w=1.41 l=951.4
xspeedup inp feedback_source sky130_fd_pr__cap_mim_m3_1 w=22 l=22

xcomp vin 0 cki inp inn below below_n pigrail_comp
xflop ckd below vlogic 0 0 vlogic vlogic sampled sky130_fd_sc_hd__dfrtp_1

.control
save v(vin) v(cki) v(below) v(sampled) v(inp) v(feedback_source) i(vsupply)
tran 10p 885n 0 10p
let half = v(vin)[0]/2

* kickback on the tap over the preset cycles
let disturbance = v(inp) - v(feedback_source)/2
meas tran disturbance_max max disturbance from=25n to=85n
meas tran disturbance_min min disturbance from=25n to=85n
meas tran disturbance_at_edge find disturbance at=65n

* energy from VIN over the 40 stepped cycles
meas tran supply_charge integ i(vsupply) from=80n to=880n
let energy_fj = -supply_charge*v(vin)[0]/40*1e15

* decisions at the flop, every cycle of every hold
* delay on the 2 mV holds, from CKI to the cycle where BELOW moves
compose expected values 1 0 1 0 1 0 1 0 1 1 0
compose small values 0 1 1 1 1 0 0 0 0 0 1
let ok = 1
let worst = 0
let hold = 1
while hold < 11
  let wanted = expected[hold]
  let edge = 4*hold
  while edge < 4*hold + 4
    let sample_time = 5n + edge*20n + 12n
    let level = -1
    meas tran level find v(sampled) at=$&sample_time
    let high = level gt half
    if high ne wanted
      let ok = 0
    end
    if level lt -0.5
      let ok = 0
    end
    let edge = edge + 1
  end
  if small[hold] gt 0
    let start = 5n + 4*hold*20n - 4n
    let crossing = -1
    meas tran crossing trig v(cki) val=$&half rise=1 td=$&start targ v(below) val=$&half cross=1 td=$&start
    let cycles = floor(crossing/20n)
    let delay = crossing - cycles*20n
    if crossing lt 0
      let delay = 1
    end
    if cycles ge 4
      let delay = 1
    end
    if delay gt worst
      let worst = delay
    end
  end
  let hold = hold + 1
end

let delay_ns = worst*1e9
let decision_ok = ok
let kick_mv = 1000*max(disturbance_max, -disturbance_min)
let kick_residual_mv = 1000*abs(disturbance_at_edge)
echo delay_ns = $&delay_ns
echo decision_ok = $&decision_ok
echo energy_fj = $&energy_fj
echo kick_mv = $&kick_mv
echo kick_residual_mv = $&kick_residual_mv
.endc
.end
