pigrail_core output impedance, firing every cycle at 0.5 mA, phases from sources

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/layout/pigrail_core.spice
.include ../spice/pigrail_limit.spice
.param vdd=1.8
.param iload=0.5m

vsupply supply 0 {vdd}
rsupply supply vin 1

* non-overlapping phases at 50 MHz, 200 ps edges, each through the 600 ohm of the phase
* generator's output inverters; A about 36 % and B about 45 % of the period, as in the phase bench
vpha phasrc 0 pulse(0 {vdd} 2n 200p 200p 7.1n 20n)
rpha phasrc pha 600
vphb phbsrc 0 pulse(0 {vdd} 10.7n 200p 200p 8.6n 20n)
rphb phbsrc phb 600
vpre presrc 0 {vdd}
rpre presrc pre_n 1k
rrun presrc run 1k
vlimon limonsrc 0 0
rlimon limonsrc lim_n 1k

xcore vin vout 0 pha phb pre_n lim_n vlim run pigrail_core

* below 1.76 V the limiter's comparator reads VLIM low in every cycle and holds its pass device
* on through LIM_N; its sense divider and the comparator's 1 pF input load VLIM
xlimfb vlim 0 limfb pigrail_limit
xlimcin limfb 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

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
