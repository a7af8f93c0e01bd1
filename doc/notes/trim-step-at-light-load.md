# The trim's step at 0.2 mA

A slow_hot mismatch sample beyond CI's four read 19.99 mV low at code 8. The procedure moved round(19.99 / 8) = 2 codes, and the confirming reading landed 5.02 mV below the aim, outside the 5.0 mV window, so the part was rejected although its trimmed errors were well inside the rows (review finding R25).

Cause: the divider moves the comparator's level by 8 mV a code, but the mean rail at 0.2 mA moves by less, since the mean's offset above the level shrinks as the level rises. Two codes moved that sample by 14.97 mV, 7.49 mV a code. The rounding on 8 mV sat at its edge (2.498 codes) and took the lower code.

Fix: pigrail/trim.py computes the code on the rail's own step at the tester's load, READ_STEP = 7.5 mV. The procedure (one reading at code 8, a computed code, one confirming reading) and the 5 mV window are unchanged. The R25 case is a test: a part 19.99 mV low whose rail moves 7.485 mV a code now takes code 11 and confirms 2.5 mV above the aim, where code 10 would read 5.0 mV below it.

## Run

`signoff sim signoff/pigrail.toml trim --corner slow_hot --samples 8 --out /work/runs/trim_sh8 -j 4` (schematic cells, extracted core), after the change: all eight samples pass, confirmations -3.0 to +3.2 mV, trimmed errors -3.6 to +1.3 mV at 0.05 mA and -8.5 to -3.5 mV at 0.5 mA, codes 3 to 12. The step that each sample's two readings show is 7.29 to 7.89 mV a code (seven samples that moved; one stayed at code 8).

The same run reads an untrimmed spread of -28.2 to +40.9 mV at code 8, sigma 23.9 mV over the eight samples, against 14.4 mV in the review's run of the earlier version; one sample needed code 3, five codes from the centre. With 7.5 mV a code the codes reach 60 mV either side, so a 2.5 sigma part at that spread is near the end of the range. The cause of the larger spread is not analysed here, and the trim yield over many samples is the model's (in the open items).

In the clean-clone run of `.ci/run` at commit 3a5c235 all sixteen samples pass, but the step that each sample's two readings show spans 6.9 to 8.0 mV a code: 6.9 mV at fast sample 1, which moved three codes and confirmed at -4.9 mV, where the divider's 8 mV would have chosen the same code. Codes moved upwards show the smaller steps (6.9 to 7.9 mV), codes moved downwards 7.8 to 8.0 mV. A single step for the computation cannot follow that spread, and a computation that adapts to the reading was not made; it is written down here until the model's trim yield shows how often it fails.

That run drew its own layout (note The layout changed from one run to the next). On the fixed layout of commit d71e92b the steps span 7.3 to 8.1 mV, every confirmation lies within -3.5 to +3.9 mV, and fast sample 1 takes code 12 and confirms at +3.1 mV.

On that layout slow sample 3 trims to -3.2 mV and reads -14.98 mV at 0.5 mA and -10.5 mV at 0.05 mA at -20 C and 1.7 V: the trimmed_heavy row is met with 0.02 mV of room (-14.61 mV on the layout of 3a5c235). The fix here is a single calibrated step, taken from one slow_hot sample; a step that follows the reading, or the model's yield over many parts, is the deeper remedy and is not built.
