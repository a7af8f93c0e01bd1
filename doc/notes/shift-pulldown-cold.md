# SA2 and SA3 stay on in phase B when the output is high and cold

At the slow process, -20 C and 1.65 V, the stage bench with every cycle fired read -76.5 ohm on the circuit before the 6 x 6 um reset kick: the output settled at 1.028 V, above 0.6 VIN (crossing slow_cold_high, schematic). The level shifter of SA2 and SA3 pulls their gates to VOUT through an nfet_01v8_lvt whose drive is only VLIM - VOUT, against a threshold raised by 0.9 V of source-to-body bias. The gates were still at VLIM when phase B began, were kicked to about 2.0 V by C1 bottom and C2 top rising under them, and came down only to 1.15 V, so VIN fed VOUT through SB3, SA2 and SB2. Each cycle's extra charge raised VOUT and weakened the pull-down further. Above 0.99 V the slow reset of SA1's bootstrap, which has the same drive, failed too.

With the 6 x 6 um kick the same bench read 82.0 ohm at slow and 136.0 ohm at slow_hot, and neither is a clean impedance. The gates of SA2 and SA3 still started phase B at 2.28 V (slow) and 1.97 V (slow_hot) and took 3 to 8 ns to come down, so VIN still fed VOUT for part of every phase B. On the schematic SA1's bootstrap now resets in the dead time even with VOUT forced to 1.17 V at 1.65 V, slow (the kick lifts Z and the latch finishes the reset). The extracted core alone read 60.6 ohm at slow (row core_impedance), and there SA1's boosted gate stays up for about 5 ns into phase B, so SA1 and SB1 conduct together. The fast reset leaves ZB near B + |Vtp|, the kick lifts Z only to about T - 0.15 V, and the slow reset xreset has VDD - B, about 0.7 V, against its body effect.

## Fix

Two pull-downs take their drive from nodes that are far apart at the moment they are needed.

| device | drain | gate | source | drive | job |
|---|---|---|---|---|---|
| xa23dn in pigrail_core, nfet_01v8_lvt 8 um | ga23 | na1 | C1 bottom | VLIM - 0.2 VIN in the dead time | turns SA2 and SA3 off before phase B and follows C1 bottom up to VOUT |
| xzreset in pigrail_boot, nfet_01v8_lvt 2 um | ZB | Z | B | Z - B, about VDD once the kick has lifted Z | takes ZB to B where xreset stalls |

In the dead time after phase A, C1 bottom sits near 0.3 V, so xa23dn takes the gates of SA2 and SA3 from VLIM to 0.5 V within the 1 ns dead time at slow. In phase B it holds them on C1 bottom, which SB2 takes to VOUT, beside the shifter's own pull-down, and the gates now stay within 0.1 V of C1 bottom. Its gate and drain see what the shifter's pull-down sees, and it can conduct from C1 bottom into C2 or C3 top only when C1 bottom is above them by a threshold, which does not happen in phase B. The stage bench at slow_hot read 138.1 ohm with 2 um, 137.0 ohm with 4 um and 135.8 ohm with 8 um, so 8 um is drawn. Shrinking the shifter's own pull-down from 7 to 2 um beside it cost 1.5 ohm and was dropped. xzreset has the terminals of the latch's xlatchnb, so it adds no new pair to the stress figure.

The layout script kept no room between two nmos lines of different threshold flavour, whose end taps have implants of unequal heights. With xzreset in pigrail_boot two such taps met corner to corner (KLayout psdm.1 and psdm.2). Those lines are now 0.4 um apart.

## Results

Schematic runs of this change are `signoff sim signoff/pigrail.toml rout --corner slow,slow_hot`, `signoff sim crossings/pigrail_crossings.toml rout --corner slow_cold_high`, `signoff sim signoff/pigrail.toml steady --corner slow_hot --at vdd=1.8`, `signoff sim signoff/pigrail.toml steady --corner fast` and `signoff sim signoff/pigrail.toml startup --corner fast --at temp=-20`. The extracted figures come from `signoff run signoff/pigrail_core.toml`. The figures before the change come from the same commands on the previous commit, except the extracted ones, which are from the README.

| bench | corner | before | after | view |
|---|---|---|---|---|
| stage bench (rout), 1.65 V | slow and slow_cold_high (the same deck at 1.65 V) | 82.0 ohm | 119.3 ohm | schematic |
| stage bench (rout), 1.65 V | slow_hot | 136.0 ohm | 135.6 ohm | schematic |
| steady, efficiency at 1.8 V | slow_hot | 63.75 % | 63.75 % | schematic |
| steady, ripple at 1.8 V | slow_hot | 18.7 mV | 13.9 mV | schematic |
| steady, stress | fast | 1.926 V (README) | 1.932 V (xlimp gate-source) | schematic |
| startup, stress | fast, -20 C | 1.932 V (README) | 1.932 V (xlimp gate-source) | schematic |
| core_rout, 1.65 V | slow | 60.6 ohm | 112.4 ohm | extracted |
| core_rout, 1.65 V | slow_hot | 124.8 ohm | 128.8 ohm | extracted |
| core_rout, 1.65 V | tt | not run | 100.9 ohm | extracted |
| core_rout, 1.65 V | fast | not run | 114.1 ohm | extracted |

On the extraction the margin at slow is thin. With xa23dn alone core_rout read 70.1 ohm at slow, and with xzreset added, on a placement that put two lvt and regular lines corner to corner, 86.2 ohm. In that run ZB reached B within the dead time, but the buffer's first nmos (xbufn1, 0.42 um, Z - B of drive with B at VOUT) took about 4 ns to pull Z2 down through its wiring, so SA1's gate still fell late. A copy of that extraction with xbufn1 as a 1 um lvt device read 103.8 ohm. On the schematic the same change read 136.6 ohm at slow_hot, so it was not taken. The drawn core with the lines kept apart reads 112.4 ohm at slow, but its waveforms (a copy of that run's deck saving the bootstrap's nodes) show SA1's gate still falling about 3.5 ns into phase B, with Z2 taking 3 ns to come down, so VIN still feeds VOUT through SB1 and SA1 and the figure is not a clean impedance. Every nmos of the buffer in pigrail_boot has only Z - B or Z3 - B of drive at ss and cold, and the placement of the bootstrap's inner nodes moves this figure. The extracted miss at slow stays open as crossing_stage_cold.

The steady bench at slow_hot and 1.7 V (ripple row) and the psrr bench were not rerun with the change.
