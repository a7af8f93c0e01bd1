pigrail load step from 0.05 to 0.5 mA with a 5 ns edge

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail.spice
.include pigrail_bench.spice
xdut vin vout 0 clk vref en rst_n trim0 trim1 trim2 trim3 pigrail
.include pigrail_ic.spice
.param vdd=1.8
.param code=8
.param ilight=0.05m
.param iheavy=0.5m
.param vstart=0.89

vsupply supply 0 {vdd}
rsupply supply vin 1
iload sink 0 pwl(0 {ilight} 2.5u {ilight} 2.505u {iheavy})

.tran 100p 3.1u 0 1n
.save v(vout) v(xdut.fire)

.control
run
let vout = v(vout)
let fire = v(xdut.fire)
set wr_singlescale
set wr_vecnames
wrdata loadstep.dat vout fire
.endc
.end
