pigrail output collapse: a resistive overload of 3.5 mA, then 0.5 mA

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail.spice
.include pigrail_bench.spice
xdut vin vout 0 clk vref en rst_n trim0 trim1 trim2 trim3 pigrail
.include pigrail_ic.spice
.include pigrail_load.spice
.param vdd=1.8
.param code=8
.param tover_on=60n
.param tover_off=360n

vsupply supply 0 {vdd}
rsupply supply vin 1

* overload, about 256 ohm, more than the stage can carry at 0.9 V at every corner
voverload oversrc 0 pwl(0 0 {tover_on} 0 {tover_on+0.2n} {vdd} {tover_off} {vdd} {tover_off+0.2n} 0)
roverload oversrc overgate 1k
xoverswitch over overgate 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xoverload vout over 0 sky130_fd_pr__res_high_po_5p73 l=3.2

.tran 100p 1.4u 0 1n
.save v(vout) v(vin) v(xdut.fire)
.include core_save.spice

.control
run
let vout = v(vout)
let vin = v(vin)
let fire = v(xdut.fire)
set wr_singlescale
set wr_vecnames
wrdata collapse.dat all
.endc
.end
