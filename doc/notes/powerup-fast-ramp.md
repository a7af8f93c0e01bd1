# A 40 ns power-up ramp lifted C1 top above VIN

The powerup_fast bench ramps VIN from 0 V to 1.9 V in 40 ns through the supply's 1 ohm, with the clock, EN and the trim inputs rising with it, RST_N low until VIN is up, and VLIM, VOUT and every capacitor starting at 0 V (review finding R21). At the fast corner and 85 C, on the extracted core before the flying-capacitor hold, it read 2.17 V from gate to drain on SA1 and a rail excursion of 0.276 V.

Cause: VLIM cannot follow a ramp that fast. Its 600 pF charges through the limiter's pass device over about 0.7 us, and meanwhile the phase-B pfets, whose gates sit at VLIM while VIN is already up, conduct and charge C1 and C2 top towards VIN. When the precharge then lifts C1 bottom with VOUT, C1 top goes above VIN, as in the long idle of the note A long idle charged C1 to VIN.

Fix: the same hold. While RST_N is low pigrail_ctrl keeps RUN low, and the hold devices pull each flying capacitor towards empty from the moment VLIM, which supplies HOLD, is up. They do not empty C1 during this ramp: SB1, with its gate at a VLIM still far below VIN, holds C1 top near VIN, and the hold only shares the charge. In the 85 C run C1 top stays between 1.6 and 1.75 V while C1 bottom follows VOUT up from 0.35 V, so C1 holds about 0.9 V when RUN rises at 0.95 us, against the 1.8 V or more that the unheld core kept, and the precharge no longer lifts C1 top above VIN. No change was made for the ramp alone. The waveforms were read from the run below (VIN, VLIM, VOUT, RUN, the six flying-capacitor nodes, HOLD, PRE_N and FIRE).

## Runs

`signoff sim signoff/pigrail.toml powerup_fast --corner fast --out /work/runs/pf_fast -j 1`, extracted core with the hold and the switch widths of the sizing at the longer phase A:

| temperature | stress_max_v | rail_excursion_v | vlim_peak_v | vout_end_v |
|---|---|---|---|---|
| -20 C | 1.929 | 0.081 | 1.763 | 0.908 |
| 85 C | 1.928 | 0.098 | 1.765 | 0.897 |

The 2 us ramp (powerup_slow) was first run in the clean-clone sign-off run that the README names.
