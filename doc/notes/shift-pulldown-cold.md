# SA2 and SA3 stay on in phase B when the output is high and cold

At the slow process, -20 C and 1.65 V, the stage bench with every cycle fired read -76.5 ohm: the output settled at 1.028 V, above 0.6 VIN (crossing slow_cold_high, schematic; the extracted core alone reads 60.6 ohm at the slow corner for the same reason). The level shifter of SA2 and SA3 pulls their gates to VOUT through an nfet_01v8_lvt whose drive is only VLIM - VOUT, against a threshold raised by 0.9 V of source-to-body bias. The gates are kicked to about 2.0 V at the start of phase B and come down only to 1.15 V, so VIN feeds VOUT through SB3, SA2 and SB2, and each cycle's extra charge raises VOUT and weakens the pull-down further. Above 0.99 V the slow reset of SA1's bootstrap, which has the same drive, fails too.

In the closed loop the output stays near 0.9 V and the gates come within 0.23 V of VOUT in phase B, so the whole circuit regulates at that crossing. The fix is not made in this version: a phase-B pull-down of the SA2 and SA3 gate with more drive than VLIM - VOUT, for example from the SB2 and SB5 bootstrap's gate, and the same for SA1's slow reset, each checked against the stress rows. It is listed as crossing_stage_cold.
