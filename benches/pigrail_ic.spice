* near-regulated start: the state at the end of a fired cycle, from the startup bench at tt, slow
* and fast (C1 at 0.48 VIN, C2 at 0.25 VIN, C3 at 0.23 VIN, both bottoms a little above VOUT)
.param vstart=0.9
.ic v(vout)={vstart} v(xdut.xcore.c1t)={vdd} v(xdut.xcore.c1b)={0.52*vdd} v(xdut.xcore.c2t)={vdd}
+ v(xdut.xcore.c2b)={0.75*vdd} v(xdut.xcore.c3t)={0.75*vdd} v(xdut.xcore.c3b)={0.52*vdd}
+ v(xdut.vlim)={min(vdd, 1.76)}
