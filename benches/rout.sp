pigrail stage output impedance, firing every cycle at 0.5 mA

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail_phase.spice
.include ../spice/pigrail_core.spice
.include ../spice/pigrail_limit.spice
.param vdd=1.8
.param iload=0.5m

vsupply supply 0 {vdd}
rsupply supply vin 1

* clock through 50 ohm with 200 ps edges; FIRE held high, so that every cycle fires
vclock clocksrc 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
rclock clocksrc clk 50
vcontrol ctlsrc 0 {vdd}
rfire ctlsrc fire 1k
rprecharge ctlsrc pre_n 1k
rrun ctlsrc run 1k
vlimon limonsrc 0 0
rlimon limonsrc lim_n 1k

xphase vin 0 clk fire cki ckd pha phb vlim pigrail_phase
xcore vin vout 0 pha phb pre_n lim_n vlim run pigrail_core

* below 1.76 V the limiter's comparator reads VLIM low in every cycle and holds its pass device
* on through LIM_N; its sense divider and the comparator's 1 pF input load VLIM
xlimfb vlim 0 limfb pigrail_limit
xlimcin limfb 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* the comparator's clock load on CKI and the register's on CKD
xckiload 0 cki 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckdload 0 ckd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load: 1 nF of MIM beside the current sink
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=550
iload vout 0 {iload}

* start near the loaded level, end of a phase B
.ic v(vout)={0.6*vdd-0.08} v(xcore.c1t)={vdd} v(xcore.c1b)={0.4*vdd+0.08} v(xcore.c2t)={vdd}
+ v(xcore.c2b)={0.8*vdd} v(xcore.c3t)={0.8*vdd} v(xcore.c3b)={0.4*vdd+0.08}

.tran 100p 1.5u 0 1n
.meas tran vout_mean_v avg v(vout) from=1.3u to=1.5u
.meas tran vin_mean_v avg v(vin) from=1.3u to=1.5u
.meas tran r_out_ohm param='(0.6*vin_mean_v - vout_mean_v)/iload'
.end
