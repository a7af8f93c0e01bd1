pigrail input power of each block at 0.5 mA

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail.spice
.include pigrail_bench.spice
.param vdd=1.8
.param code=8
.param iload=0.5m

* the blocks wired as in pigrail, each supply through its own ammeter
vcore vin vin_core 0
vphase vin vin_phase 0
vcomp vin vin_comp 0
vlimit vin vin_limit 0
vctrl vin vin_ctrl 0
vdivider vout vout_divider 0
xphase vin_phase 0 clk fire cki ckd pha phb vlim pigrail_phase
xcore vin_core vout 0 pha phb pre_n lim_n vlim run pigrail_core
xlimit vin_limit 0 cki limfb vref limit_low lim_n pigrail_limcomp
xlimfb vlim 0 limfb pigrail_limit
xcomp vin_comp 0 cki fb vref below below_n pigrail_comp
xdivider vout_divider 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 fb
+ pigrail_divider
xctrl vin_ctrl 0 ckd rst_n en below trim0 trim1 trim2 trim3 fire tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 pre_n run pigrail_ctrl
cwfb fb 0 5f
cwbelow below 0 5f
cwfire fire 0 10f
cwcki cki 0 10f
cwckd ckd 0 5f
cwlimfb limfb 0 5f
cwlimn lim_n 0 5f
cwrun run 0 10f

* near-regulated start, as in pigrail_ic.spice
.ic v(vout)=0.9 v(xcore.c1t)={vdd} v(xcore.c1b)={0.52*vdd} v(xcore.c2t)={vdd}
+ v(xcore.c2b)={0.75*vdd} v(xcore.c3t)={0.75*vdd} v(xcore.c3b)={0.52*vdd} v(vlim)={min(vdd, 1.76)}

vsupply supply 0 {vdd}
rsupply supply vin 1
iload sink 0 {iload}

.tran 100p 3u 0 1n
.save v(vout) v(vin) v(fire) i(vsense) i(vcore) i(vphase) i(vcomp) i(vlimit) i(vctrl) i(vdivider)

.control
run
let vout = v(vout)
let vin = v(vin)
let fire = v(fire)
let iload = i(vsense)
let icore = i(vcore)
let iphase = i(vphase)
let icomp = i(vcomp)
let ilimit = i(vlimit)
let ictrl = i(vctrl)
let idivider = i(vdivider)
set wr_singlescale
set wr_vecnames
wrdata losses.dat vout vin fire iload icore iphase icomp ilimit ictrl idivider
.endc
.end
