pigrail cold start at 0.5 mA, code 8

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail.spice
.include pigrail_bench.spice
xdut vin vout 0 clk vref en rst_n trim0 trim1 trim2 trim3 pigrail
.param vdd=1.8
.param code=8
.param iload=0.5m

* VOUT and every capacitor at 0 V; without this the operating point would have the precharge
* device hold VOUT at VIN. VLIM follows VIN up the power-up ramp, since its comparator reads it
* low until the limit, so it starts at its own level
.ic v(vout)=0 v(xdut.xcore.c1t)=0 v(xdut.xcore.c1b)=0 v(xdut.xcore.c2t)=0 v(xdut.xcore.c2b)=0
+ v(xdut.xcore.c3t)=0 v(xdut.xcore.c3b)=0 v(xdut.vlim)={min(vdd, 1.76)}

vsupply supply 0 {vdd}
rsupply supply vin 1
* the sink comes on over the first cycles, as the load of a rail that is still at 0 V would
iload sink 0 pwl(0 0 20n 0 40n {iload})

.tran 100p 3.5u 0 1n
.save v(vout) v(vin) v(xdut.fire)
.include core_save.spice

.control
run
let vout = v(vout)
let vin = v(vin)
let fire = v(xdut.fire)
let pha = v(xdut.pha)
let phb = v(xdut.phb)
set wr_singlescale
set wr_vecnames
wrdata startup.dat all
.endc
.end
