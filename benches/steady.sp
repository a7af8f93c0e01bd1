pigrail steady state at 0.5 mA

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail.spice
.include pigrail_bench.spice
xdut vin vout 0 clk vref en rst_n trim0 trim1 trim2 trim3 pigrail
.include pigrail_ic_regulated.spice
.param vdd=1.8
.param code=8
.param iload=0.5m

vsupply supply 0 {vdd}
rsupply supply vin 1
iload sink 0 {iload}

.tran 100p 3u 0 1n
.save v(vout) v(vin) i(vsupply) i(vsense) v(xdut.fire)
.include core_save.spice

.control
run
let iin = -i(vsupply)
let iload = i(vsense)
let vout = v(vout)
let vin = v(vin)
let fire = v(xdut.fire)
set wr_singlescale
set wr_vecnames
wrdata steady.dat all
.endc
.end
