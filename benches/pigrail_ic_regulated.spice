* regulated start for the steady bench: the flying capacitors as a fired cycle leaves them in
* regulation at 0.5 mA (extracted core, tt, before a burst, as fractions of VIN) and FB at
* 0.4967 of VOUT as measured there. Started with FB at tap 0's level and the shares of
* pigrail_ic.spice, the steady run's 0.6 to 3 us window still held the start: at tt 61.18 % against
* 62.02 % read from 3.6 to 6 us of a 6 us run, and 61.50 against 61.83 % at fast and 1.8 V; from
* this start the 3 us run reads 62.17 and 61.74 % (the note Simulator settings and the cost of CI)
.param vstart=0.9
.ic v(vout)={vstart} v(xdut.fb)={0.4967*vstart} v(xdut.xcore.c1t)={0.97*vdd}
+ v(xdut.xcore.c1b)={0.50*vdd} v(xdut.xcore.c2t)={1.01*vdd} v(xdut.xcore.c2b)={0.76*vdd}
+ v(xdut.xcore.c3t)={0.69*vdd} v(xdut.xcore.c3b)={0.46*vdd} v(xdut.vlim)={min(vdd, 1.76)}
