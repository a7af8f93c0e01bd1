* pigrail power-up: the input ramps from 0 V through 1 ohm over tramp, the clock, EN and the trim
* inputs come from logic on the same rail, and RST_N is released 0.2 us after the ramp's end
* the deck gives vdd and tramp

xdut vin vout 0 clk vref en rst_n trim0 trim1 trim2 trim3 pigrail

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vin 1

* clock, 50 MHz with 200 ps edges into a kit buffer on the ramping rail, then 50 ohm
vclock clocksrc 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
xclockbuffer clocksrc 0 0 vin vin clockbuffer sky130_fd_sc_hd__clkbuf_4
rclock clockbuffer clk 50

* the reference comes up with the rail
vreference refsrc 0 pwl(0 0 {tramp} 0.45)
rreference refsrc vref 1k

* EN and TRIM3 tied high, code 8
renable vin en 1k
rtrim3 vin trim3 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
vreset rstsrc 0 pwl(0 0 {tramp+0.2u} 0 {tramp+0.2u+0.2n} {vdd})
rreset rstsrc rst_n 1k

* load: 1 nF of MIM and the 0.5 mA mirror, which falls off as a resistor at a low rail
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=550
vsense vout sink 0
