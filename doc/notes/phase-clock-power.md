# Clock-rate power of pigrail_phase

pigrail_phase made its decision delay, its phase A start delay and its dead-time lags by charging nfet gate capacitors of 17 to 26 fF through long-channel inverters in every cycle. The slow edges drew crowbar current in the stages that followed. With no pulses the block drew 21.5 uW at tt in the phase bench (figure static_uw, schematic), and the whole IP drew 38.4 uW with no pulses (noload bench, static_uw, extracted core, `signoff sim signoff/pigrail.toml noload --corner tt`), against the 25 uW budget of the clock-rate blocks. The losses bench at tt and 0.5 mA (extracted core, run before the change) split that as 24.1 uW for pigrail_phase, 5.1 uW for each comparator and 4.3 to 5.7 uW for pigrail_ctrl over the pulse-free cycles.

Each delay is now a res_high_po line (w = 0.35 um, 290, 185 and 105 um long) into a C-element. The line's own poly-to-substrate capacitance (4 to 11 fF) is the timing capacitor, and the C-element's fast input opens its stack before the slow node crosses, so the slow edge draws no crowbar current. The C-element's output floats while its inputs disagree, and the channel charge of the fast input's devices lifted it 0.16 V past the rails at ff. A dummy pfet and nfet on that node, gated by the opposite clock, take the charge back and hold it within 40 mV of the rails. The clock buffer and two request devices were sized down to their loads.

| figure (phase bench, schematic) | tt before | tt after | slow after | slow_hot after | fast after |
|---|---|---|---|---|---|
| static input power, uW | 21.5 | 8.7 | 7.0 | 7.4 | 11.6 |
| CKI to CKD, ns | 1.54 | 1.54 | 1.79 | 1.77 | 1.30 |
| CKD to start, ns | 0.80 | 0.79 | 0.94 | 0.94 | 0.66 |
| FIRE clock-to-output, ns | 0.23 | 0.23 | 0.33 | 0.33 | 0.17 |
| dead time, ns | 0.67 | 0.69 | 0.90 | 0.83 | 0.52 |
| duty A, duty B | 0.383, 0.463 | 0.384, 0.460 | 0.364, 0.448 | 0.364, 0.453 | 0.402, 0.470 |
| skipped_cycle_runt, mV | 0.46 | 0.93 | 0.72 | 1.21 | 0.78 |

Before the change the delays were 2.25 and 1.21 ns at slow_hot, where nothing needs them, and duty A was 0.328 there. The sizing reads duty A at slow_hot, so `make sizing` now gives switches about 5.5 % narrower. The comparator resolves in 1.11 ns at slow (comp bench, unchanged), 0.68 ns inside the decision delay. The planted fault phase_start_from_cki gives runts of 1.77 to 1.83 V at the four corners.

The whole IP now draws 25.8 uW with no pulses (noload bench at tt, extracted core) and 17.7 uA with no load, against 24.7 uA before. That is still 0.8 uW over the budget. The two comparators (about 10 uW) and pigrail_ctrl's five flip-flops (about 4 uW) are most of what is left. A tail of 3 um instead of 4 um saves 5 % of the comparator's energy and adds 5 % to its resolution time at slow (comp bench), and that change was not kept.

## After the limiter's own comparator and the sized switches

With pigrail_limcomp in the limiter, the hold of the flying capacitors and the switch widths of the sizing at the longer phase A, the noload bench at tt read 25.004 uW (`signoff sim signoff/pigrail.toml noload --corner tt --out /work/runs/noload_tt`, extracted core), still 4 nW over the row. pigrail_comp's tail is now 3 um instead of 4 um: the comp bench gives 100.4 against 105.6 fJ a cycle at tt and a decision in 1.17 against 1.11 ns at slow, 0.62 ns inside CKD's 1.79 ns (`signoff sim signoff/pigrail.toml comp`, schematic, all four corners decide correctly). A 2 um tail saved 10.6 fJ but took 1.28 ns at slow and was not taken. The noload bench then reads 24.76 uW and 16.92 uA (`--out /work/runs/noload_tt2`, extracted core).
