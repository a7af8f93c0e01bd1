pigrail supply rejection: 50 mV at 1 MHz on the input, 0.5 mA

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail.spice
.include pigrail_bench.spice
xdut vin vout 0 clk vref en rst_n trim0 trim1 trim2 trim3 pigrail
.include pigrail_ic.spice
.param vdd=1.8
.param code=8
.param iload=0.5m

vsupply supply 0 dc {vdd} sin({vdd} 50m 1meg 0.4u)
rsupply supply vin 1
iload sink 0 {iload}

.tran 100p 4.4u 0 1n
.save v(vout)
.include core_save.spice

.control
run
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat all
.endc
.end
