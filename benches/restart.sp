pigrail restart: EN low empties the output under 0.5 mA, then high

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail.spice
.include pigrail_bench.spice
xdut vin vout 0 clk vref en rst_n trim0 trim1 trim2 trim3 pigrail
.include pigrail_ic.spice
.include pigrail_load.spice
.param vdd=1.8
.param code=8
.param ten_low=40n
.param ten_high=190n

vsupply supply 0 {vdd}
rsupply supply vin 1

* dump while EN is low, eight 100 ohm units and the switch, about 14 ohm, so that the output
* is empty (under 10 mV) when EN returns
vdump dumpsrc 0 pwl(0 0 {ten_low} 0 {ten_low+0.2n} {vdd} {ten_high} {vdd} {ten_high+0.2n} 0)
rdump dumpsrc dumpgate 1k
xdumpswitch dump dumpgate 0 0 sky130_fd_pr__nfet_01v8 w=400 l=0.15 ad=116 as=116 pd=800.58 ps=800.58
xdump0 vout dump 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xdump1 vout dump 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xdump2 vout dump 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xdump3 vout dump 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xdump4 vout dump 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xdump5 vout dump 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xdump6 vout dump 0 sky130_fd_pr__res_high_po_5p73 l=0.5
xdump7 vout dump 0 sky130_fd_pr__res_high_po_5p73 l=0.5

.tran 100p 2.2u 0 1n
.save v(vout) v(vin) v(xdut.fire)
.include core_save.spice

.control
run
let vout = v(vout)
let vin = v(vin)
let fire = v(xdut.fire)
set wr_singlescale
set wr_vecnames
wrdata restart.dat all
.endc
.end
