pigrail input current with no load

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail.spice
.include pigrail_bench.spice
xdut vin vout 0 clk vref en rst_n trim0 trim1 trim2 trim3 pigrail
.param vdd=1.8
.param code=8

* start just under the threshold, so that one burst comes first and a quiet window follows
.include pigrail_ic.spice
.param vstart=0.895

vsupply supply 0 {vdd}
rsupply supply vin 1
iload sink 0 0

.tran 100p 2u 0 1n
.save v(vout) i(vsupply) v(xdut.fire)

.control
run
let vout = v(vout)
let iin = -i(vsupply)
let fire = v(xdut.fire)
set wr_singlescale
set wr_vecnames
wrdata noload.dat vout iin fire
.endc
.end
