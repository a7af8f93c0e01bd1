pigrail restart from a long idle: EN low with the flying capacitors as leakage leaves them

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail.spice
.include pigrail_bench.spice
xdut vin vout 0 clk vref en rst_n trim0 trim1 trim2 trim3 pigrail
.include pigrail_load.spice
.param vdd=1.8
.param code=8
.param ten_low=0.1n
.param ten_high=200n

vsupply supply 0 {vdd}
rsupply supply vin 1

* idle state without a hold on the flying capacitors: the idle operating point of pigrail_core at
* ff, 85 C (idle_op bench), as fractions of VIN. SB1 and SB3 leak into C1 and C2 top until C1
* holds all of VIN. The same state serves at -20 C, where the leakage would take far longer to
* reach it
.ic v(vout)=0 v(xdut.xcore.c1t)={vdd} v(xdut.xcore.c1b)=0 v(xdut.xcore.c2t)={vdd}
+ v(xdut.xcore.c2b)={0.208*vdd} v(xdut.xcore.c3t)={0.369*vdd} v(xdut.xcore.c3b)={0.169*vdd}
+ v(xdut.vlim)={min(vdd, 1.76)}

.tran 100p 1.6u 0 1n
.save v(vout) v(vin) v(xdut.fire)
.include core_save.spice

.control
run
let vout = v(vout)
let vin = v(vin)
let fire = v(xdut.fire)
set wr_singlescale
set wr_vecnames
wrdata idle.dat all
.endc
.end
