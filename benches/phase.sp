pigrail_phase testbench, fire pattern with skips after fired cycles

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../spice/pigrail_phase.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply and clock
vin vin 0 {vdd}
vlim vlim 0 {min(vdd, 1.76)}
vclk clksrc 0 pulse(0 {vdd} 1n 200p 200p 9.8n 20n)
rclk clksrc clk 50

* the block's own supplies through ammeters
vdutin vin vin_dut 0
vdutlim vlim vlim_dut 0
xdut vin_dut 0 clk fire cki ckd pha phb vlim_dut pigrail_phase

* comparator clock load, tail and precharge gates
xcmpn 0 cki 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcmpp vin cki vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fire register
* cycles from 0: skip, fire, fire, skip, fire, skip, skip, fire, skip.
* below moves 0.5 ns after each clock edge, as the comparator's latch would
vrst rstsrc 0 pwl(0 0 0.5n 0 0.7n {vdd})
rrst rstsrc rst_n 1k
vbelow belowsrc 0 pwl(0 0 21.5n 0 21.7n {vdd} 61.5n {vdd} 61.7n 0 81.5n 0 81.7n {vdd}
+ 101.5n {vdd} 101.7n 0 141.5n 0 141.7n {vdd} 161.5n {vdd} 161.7n 0)
rbelow belowsrc below 1k
xfire ckd below rst_n 0 0 vin vin fire sky130_fd_sc_hd__dfrtp_1

* power stage first inverters on the limited supply, and on PHB the shared bootstrap's set inputs
xlan pal pha 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlap pal pha vlim vin sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlbn pbl phb 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.72 as=0.72 pd=5.58 ps=5.58
xlbp pbl phb vlim vin sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlbset 0 phb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlbrst vin phb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save cki ckd fire pha phb vin xdut.start i(vdutin) i(vdutlim)
tran 5p 182n
meas tran vin_v find v(vin) at=1n
let half = vin_v/2

* delays in cycle 1
meas tran td trig v(cki) val=$&half rise=2 targ v(ckd) val=$&half rise=2
meas tran te trig v(ckd) val=$&half rise=2 targ v(xdut.start) val=$&half rise=2
meas tran tcq trig v(ckd) val=$&half rise=2 targ v(fire) val=$&half rise=1

* phase widths in cycle 1 (after a skip) and cycle 4
meas tran ta1 trig v(pha) val=$&half rise=1 targ v(pha) val=$&half fall=1
meas tran ta4 trig v(pha) val=$&half rise=3 targ v(pha) val=$&half fall=3
meas tran tb1 trig v(phb) val=$&half rise=1 targ v(phb) val=$&half fall=1
meas tran tb4 trig v(phb) val=$&half rise=3 targ v(phb) val=$&half fall=3

* dead times, a to b in every fired cycle, b to a from cycle 1 into cycle 2
meas tran dab1 trig v(pha) val=$&half fall=1 targ v(phb) val=$&half rise=1
meas tran dab2 trig v(pha) val=$&half fall=2 targ v(phb) val=$&half rise=2
meas tran dab4 trig v(pha) val=$&half fall=3 targ v(phb) val=$&half rise=3
meas tran dab7 trig v(pha) val=$&half fall=4 targ v(phb) val=$&half rise=4
meas tran dba2 trig v(phb) val=$&half fall=1 targ v(pha) val=$&half rise=2

* skipped cycles 3, 5, 6 and 8
* phb windows open 1 ns late to let the previous cycle's phase b end
meas tran ra3 max v(pha) from=61.1n to=81.1n
meas tran rb3 max v(phb) from=62.1n to=81.1n
meas tran ra5 max v(pha) from=101.1n to=141.1n
meas tran rb5 max v(phb) from=102.1n to=141.1n
meas tran ra8 max v(pha) from=161.1n to=181.1n
meas tran rb8 max v(phb) from=162.1n to=181.1n

* fire rising to pha rising in cycles 1, 4 and 7
meas tran fa1 trig v(fire) val=$&half rise=1 targ v(pha) val=$&half rise=1
meas tran fa4 trig v(fire) val=$&half rise=2 targ v(pha) val=$&half rise=3
meas tran fa7 trig v(fire) val=$&half rise=3 targ v(pha) val=$&half rise=4

* phase ends against CKI
meas tran aend trig v(cki) val=$&half fall=2 targ v(pha) val=$&half fall=1
meas tran bend trig v(cki) val=$&half rise=3 targ v(phb) val=$&half fall=1

* the block's own input power in cycle 6, a skipped cycle after a skipped one
meas tran static_in integ i(vdutin) from=121n to=141n
meas tran static_lim integ i(vdutlim) from=121n to=141n
let static_uw = (static_in*vin_v + static_lim*min(vin_v, 1.76))/20n*1e6

let td_ns = td*1e9
let te_ns = te*1e9
let tcq_ns = tcq*1e9
let ta_ns = min(ta1, ta4)*1e9
let tb_ns = min(tb1, tb4)*1e9
let duty_a = ta_ns/20
let duty_b = tb_ns/20
let dead_ns = min(min(min(dab1, dab2), min(dab4, dab7)), dba2)*1e9
let runt_v = max(max(max(ra3, rb3), max(ra5, rb5)), max(ra8, rb8))
let fire_to_pha_ns = min(min(fa1, fa4), fa7)*1e9
let a_end_ns = aend*1e9
let b_end_ns = bend*1e9
print static_uw td_ns te_ns tcq_ns ta_ns tb_ns duty_a duty_b dead_ns runt_v fire_to_pha_ns a_end_ns b_end_ns
.endc
.end
