pigrail limited driver supply under its own comparator, the stage firing every cycle at 0.5 mA

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail_phase.spice
.include ../spice/pigrail_core.spice
.include ../spice/pigrail_limcomp.spice
.include ../spice/pigrail_limit.spice
.param vdd=1.8
.param iload=0.5m

* the stage, its phase generator and its limiter wired as in pigrail, FIRE and PRE_N held high
* through 1 kohm, and RUN with them, so that every cycle fires and the limiter alone decides
.subckt limiter_stage vin vout vss clk vref control
xphase vin vss clk fire cki ckd pha phb vlim pigrail_phase
xcore vin vout vss pha phb pre_n lim_n vlim run pigrail_core
xlimit vin vss cki limfb vref limit_low lim_n pigrail_limcomp
xlimfb vlim vss limfb pigrail_limit
rfire control fire 1k
rprecharge control pre_n 1k
rrun control run 1k

* the main comparator's clock inverter on CKI and the register's clock on CKD
xckiloadn vss cki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckiloadp vin cki vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckdload vss ckd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwfire fire vss 10f
cwcki cki vss 10f
cwckd ckd vss 5f
cwlimfb limfb vss 5f
cwlimn lim_n vss 5f
.ends limiter_stage

vsupply supply 0 {vdd}
rsupply supply vin 1

* clock through 50 ohm with 200 ps edges, reference through 1 kohm
vclock clocksrc 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
rclock clocksrc clk 50
vreference refsrc 0 0.45
rreference refsrc vref 1k
vcontrol ctlsrc 0 {vdd}

xdut vin vout 0 clk vref ctlsrc limiter_stage

* load: 1 nF of MIM beside the current sink
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=550
iload vout 0 {iload}

* start near the level of a stage firing every cycle, end of a phase B, and VLIM at its threshold
.ic v(vout)={0.6*vdd-0.08} v(xdut.xcore.c1t)={vdd} v(xdut.xcore.c1b)={0.4*vdd+0.08} v(xdut.xcore.c2t)={vdd}
+ v(xdut.xcore.c2b)={0.8*vdd} v(xdut.xcore.c3t)={0.8*vdd} v(xdut.xcore.c3b)={0.4*vdd+0.08}
+ v(xdut.vlim)={min(vdd, 1.76)}

.tran 100p 1u 0 1n
.save v(vout) v(vin)
.include core_save.spice

.control
run
set wr_singlescale
set wr_vecnames
wrdata limiter.dat all
.endc
.end
