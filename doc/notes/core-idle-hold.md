# A long idle charged C1 to VIN

While pigrail_ctrl is not running (reset, EN low, the precharge) PHA and PHB are low and every switch of the stage is off, so the flying capacitors floated. The gates of SB1 and SB3 then sit at VLIM, only about 0.14 V below their sources at 1.9 V, and at ff and 85 C the two leak microamperes into C1 and C2 top. The idle operating point of the core (idle_op bench, schematic, ff, 1.9 V) has C1 at 1.90 V, C2 at 1.50 V and C3 at 0.38 V at 85 C, and C1 at 1.90 V, C2 at 0.95 V and C3 at 0.66 V at -20 C, where the leakage would take far longer to get there. The next precharge lifted C1 bottom with VOUT through xa23dn and the shifter's pull-down, and C1 top with it. Restarted from the 85 C state, the idle bench put 2.216 V from gate to drain on SA1 during the precharge, C1 top 0.315 V above VIN, and C2 bottom at -0.22 V in the first pulse (review finding R19).

pigrail_ctrl now brings out its run flag as RUN. While RUN is low an inverter in the core on VLIM drives HOLD high, and HOLD turns on a long-channel nfet_01v8 across each flying capacitor, with a VLIM-gated cascode on C1 and C2, whose tops reach VIN, and a weak one from C2 and C3 bottom to VSS. C1 bottom needs none, since it follows VOUT through xa23dn. The capacitors are then empty before the precharge ends, as in a cold start, and the first pulse starts from there.

| device | size (um) | purpose |
|---|---|---|
| xholdp, xholdn | 2/0.15, 4/0.15 | inverter from RUN to HOLD on VLIM |
| xholddec | 4/4 | gate to VSS, holds HOLD against the edges coupled through the wiring |
| xholdk1, xholdc1 | 6/0.5 each | cascode and hold across C1 |
| xholdk2, xholdc2 | 3/0.5 each | cascode and hold across C2 |
| xholdc3 | 2/1 | hold across C3 |
| xholdb2, xholdb3 | 0.5/2 | C2 and C3 bottom to VSS |

The nmos of the inverter sees RUN, that is VIN, from gate to drain, so HOLD must not dip below VSS. With a 0.42 um pull-down the stage's edges coupled -0.107 V into HOLD through the drawn wiring (7 fF from SA2's and SA3's gate alone) and the inverter read 2.006 V; without cascodes the hold device across C2 read 1.957 V when C2 top rose 60 mV above VIN. With the 4 um pull-down and the 140 fF of gate the dip is 11 mV.

While the hold is on at ff and 85 C, SB1 and SB3 draw their leakage through it while the converter is idle. The held operating point puts it at some tens of microamperes from VIN (about 25 mV across the 6/0.5 pair on C1), an estimate and not a measured current. At tt and 27 C the held capacitors read 24 uV across (idle_op bench).

## Runs

The idle bench starts from the 85 C state of the unheld core at ff as fractions of VIN, with EN low and VOUT at 0 V, holds EN low for 200 ns, and runs 1.6 us through the precharge into regulation. The same state serves at -20 C. Every figure is from `signoff sim signoff/pigrail.toml idle --corner ...` on the extracted core.

| case | corner | stress_max_v | rail_excursion_v | vout_mean_v |
|---|---|---|---|---|
| without the hold | fast | 2.216 (SA1, gate to drain) | 0.315 | 0.900 |
| with the hold | fast | 1.925 (xlimp) | 0.094 | 0.901 |
| with the hold | fast, -20 C | 1.930 (xlimp) | 0.082 | 0.903 |
| with the hold | tt | 1.835 | 0.071 | 0.890 |
| with the hold | tt, -20 C | 1.832 | 0.070 | 0.889 |

With the hold, C1 falls from 1.90 V to 0.57 V in the first 200 ns at fast, and C1, C2 and C3 hold 11, 23 and 27 mV when the precharge ends at 0.95 us.

The steady bench at tt and 1.8 V on the extracted core reads 60.04 % with the hold, against about 60.7 % before it, 0.66 point lower and outside the 0.3 point that the change was allowed (`signoff sim signoff/pigrail.toml steady --corner tt --at vdd=1.8`). The cause is not shown by a run. The devices' own load is estimated at a few femtofarads of junction on flying nodes of several hundred, and about 15 fF of wiring between HOLD and the driver nets, well under a tenth of a point. The layout script, however, inserted the hold devices into the switch row beside the first switch on their plates, which moved the pigrail_shift and pigrail_boot cells of that row 29.6 um to the right and the channel 2 um up, so the drawn wiring of the drivers changed with them. Appending the devices at the row's end keeps every cell's x position (compared in the GDS), but that layout was neither extracted nor simulated.

After the merge, with the hold drawn beside the switches as above and the switch widths of the sizing at the longer phase A, the same steady bench read 61.18 % at tt (`signoff sim signoff/pigrail.toml steady --corner tt --out /work/runs/steady_tt`, extracted core, before the steady bench's new start), so the 0.66 point is not lost in this version; which of the two changes moved it was not separated.

The restart bench still passes at tt with the hold: 0.903 and 0.902 V, 0.069 and 0.073 V of excursion and 1.832 and 1.834 V of stress at -20 and 85 C (`signoff sim signoff/pigrail.toml restart --corner tt`, extracted). `signoff run signoff/pigrail_core.toml` ends SIGNOFF PASS on the layout with the hold inserted beside the switches (core_impedance 100.95 to 132.36 ohm, worst at slow_hot).
