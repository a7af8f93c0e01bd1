pigrail_core idle operating point: phases low, no precharge, output emptied by its load

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail_core.spice
.param vdd=1.8
.param iload=0.5m

vsupply supply 0 {vdd}
rsupply supply vin 1

* phases low through the phase generator's output inverters, precharge and limiter pass device off
vpha phasrc 0 0
rpha phasrc pha 600
vphb phbsrc 0 0
rphb phbsrc phb 600
vpre presrc 0 {vdd}
rpre presrc pre_n 1k
vlimoff limoffsrc 0 {vdd}
rlimoff limoffsrc lim_n 1k

* the limiter holds VLIM at its level in every cycle, clocked or not
vlimit limitsrc 0 {min(vdd, 1.76)}
rlimit limitsrc vlim 100

* RUN high leaves the flying capacitors floating as they were before the hold, then low holds them
vrun runsrc 0 {vdd}
rrun runsrc run 1k

xcore vin vout 0 pha phb pre_n lim_n vlim run pigrail_core

* 0.5 mA mirror of the whole-circuit benches, which holds the idle output near VSS
vloadbias loadsupply 0 {vdd}
iloadbias loadsupply loadgate {iload/10}
xloadref loadgate loadgate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadsink vout loadgate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
op
let c1t_v = v(xcore.c1t)
let c1b_v = v(xcore.c1b)
let c2t_v = v(xcore.c2t)
let c2b_v = v(xcore.c2b)
let c3t_v = v(xcore.c3t)
let c3b_v = v(xcore.c3b)
let c1_v = c1t_v - c1b_v
let c2_v = c2t_v - c2b_v
let c3_v = c3t_v - c3b_v
let vout_v = v(vout)
print c1t_v c1b_v c2t_v c2b_v c3t_v c3b_v c1_v c2_v c3_v vout_v

alter vrun = 0
op
let c1_held_v = v(xcore.c1t) - v(xcore.c1b)
let c2_held_v = v(xcore.c2t) - v(xcore.c2b)
let c3_held_v = v(xcore.c3t) - v(xcore.c3b)
let c1t_held_v = v(xcore.c1t)
let c2t_held_v = v(xcore.c2t)
let c3t_held_v = v(xcore.c3t)
print c1_held_v c2_held_v c3_held_v c1t_held_v c2t_held_v c3t_held_v
.endc
.end
