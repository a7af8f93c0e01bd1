* pigrail testbench: clock, reference, controls and load of the device under test
* the deck gives vin (the supply pin, fed through 1 ohm), vdd, iload and code

* clock, 50 MHz through 50 ohm with 200 ps edges
vclock clocksrc 0 pulse(0 {vdd} 0 200p 200p 9.8n 20n)
rclock clocksrc clk 50

* reference through 1 kohm
vreference refsrc 0 0.45
rreference refsrc vref 1k

* controls at VIN levels through 1 kohm; reset released just before the second CKD edge, so
* that the precharge after reset lasts about one CKD delay. EN falls at ten_low and rises again
* at ten_high, both beyond the end of every run unless the deck sets them
.param trst=20n
.param ten_low=1 ten_high=2
venable ensrc 0 pwl(0 {vdd} {ten_low} {vdd} {ten_low+0.2n} 0 {ten_high} 0 {ten_high+0.2n} {vdd})
renable ensrc en 1k
vreset rstsrc 0 pwl(0 0 {trst} 0 {trst+0.2n} {vdd})
rreset rstsrc rst_n 1k
vtrim0 t0src 0 {vdd*(code-2*floor(code/2))}
vtrim1 t1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 t2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 t3src 0 {vdd*floor(code/8)}
rtrim0 t0src trim0 1k
rtrim1 t1src trim1 1k
rtrim2 t2src trim2 1k
rtrim3 t3src trim3 1k

* load: 1 nF of MIM beside a current sink, with an ammeter
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=550
vsense vout sink 0
