pigrail power-up, input ramped from 0 V over 40 ns, faster than the limiter follows

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pigrail.spice
.include pigrail_powerup.spice
.include pigrail_load.spice
.param vdd=1.8
.param tramp=40n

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
wrdata powerup.dat all
.endc
.end
