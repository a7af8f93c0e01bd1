# pigrail

pigrail is a hard SKY130 macro that turns a 1.7 to 1.9 V input into a trimmed 0.900 V rail of up to 0.5 mA for the analog front ends of a wearable biopotential chip. A two-phase 3:5 switched-capacitor stage with three MIM flying capacitors gives an ideal 0.6 VIN. A StrongARM comparator reads a trimmed fraction of the output against a 0.45 V reference at every 50 MHz clock edge, and the stage fires one pulse in that same cycle only when the output is low. The flying capacitors and switch widths are sized by output-impedance balance, and a 4-bit res_high_po divider of 8 mV a step forms the trim.

```
 CLK --> pigrail_phase --PHA,PHB--> pigrail_core ------------------+--> VOUT
          ^   | CKI, CKD            (drivers, bootstraps,           |
     FIRE |   v                      10 switches, C1 C2 C3, decaps)  |
          |   |                      ^ PRE_N                        |
     pigrail_ctrl <--BELOW-- pigrail_comp <--FB-- pigrail_divider <-+
   (sky130_fd_sc_hd)             ^ VREF              ^ TAP[15:0]
      TRIM[3:0], EN, RST_N ------+-------------------+ (from pigrail_ctrl)
```

## Results

Two clean-clone sign-off runs (`.ci/run`, which runs `signoff run` on each configuration) give the figures below. The schematic column is the run of commit b7acd1b, on pigrail_core's schematic with estimated wire loads and before xa23dn and xzreset. The extracted column is the run of commit b073f38 (its `signoff/pigrail.toml` part, which ended SIGNOFF OPEN; the core's own configuration failed there on the planted fault's build), where every whole-circuit bench simulates the drawn core extracted by Magic with capacitance only and the other blocks (phase, comparators, limiter, divider and the synthesised control) from their schematics. Each cell gives the range over the corners that its row names, with the corner of the worst figure. Every row at every corner is in build/signoff/pigrail/spec/table.md of a run, and the rows that a run leaves open stand in `signoff/pending`. No figure comes from the model, which is not built yet.

Magic writes each finger as its own device, and `pigrail/mergepar.py` (run by `make layout`) merges each group of parallel fingers into one instance with m. signoff matches that netlist against the schematic and Magic's own capacitance before each run, and a whole-circuit run then costs about 1.3 times the schematic's CPU rather than four times.

| row | limit | schematic, run of b7acd1b | extracted core, run of b073f38 |
|---|---|---|---|
| regulates_typical (cold start, 0.5 mA, code 8) | 0.85 to 0.95 V | 0.9038 V at tt | 0.9042 V at tt |
| regulates | 0.85 to 0.95 V | 0.8988 (slow_hot) to 0.9066 V (fast) | 0.8991 (slow_hot) to 0.9059 V (fast) |
| efficiency at 0.5 mA, 1.8 V | at least 62 % | 63.7 % (slow_hot) to 66.1 % | 56.9 % (slow_hot) to 60.7 % (tt), open |
| ripple at 0.5 mA | at most 40 mV | 12.3 to 23.2 mV (fast) | 15.3 to 27.8 mV (fast) |
| supply_rejection, 1 MHz output for 50 mV on VIN | at most 5 mV | 1.04 to 1.56 mV (tt) | 0.45 to 1.19 mV (tt) |
| load_step | at most 50 mV | 7.7 to 12.3 mV (fast) | 6.2 to 9.9 mV (tt) |
| no_load_current (tt, 27 C) | at most 30 uA | 24.8 uA | 24.7 uA |
| trimmed_light (4 samples a corner) | +-15 mV | -6.0 to +9.5 mV (fast) | -4.5 to +6.4 mV (fast) |
| trimmed_heavy (4 samples a corner) | +-15 mV | -11.5 (fast) to +5.6 mV | -9.8 (slow_hot) to +3.3 mV |
| trim_pass (project row, every sample) | 1 | 1 in 16 of 16 | 1 in 16 of 16 |
| untrimmed spread at code 8, 0.2 mA (reported) | none | -9.9 to +25.9 mV | +2.8 to +26.3 mV |
| one_pulse_bursts (project row, tt and fast) | at most 1 | 1 | 1 |
| stage_impedance at 1.65 V (project row, slow_hot) | at most 180 ohm | 136 ohm | 122.2 ohm |
| stress_startup (every MOS of the core, -20 and 85 C) | at most 1.95 V | 1.932 V (fast, -20 C) | 1.930 V (fast, -20 C) |
| stress_steady | at most 1.95 V | 1.926 V (fast) | 1.928 V (fast) |
| stress_psrr | at most 1.95 V | 1.967 V (fast), open | 1.970 V (fast), open |
| rail_excursion (cold start) | at most 0.3 V | 0.121 V (tt, 85 C) | 0.095 V (fast, 85 C) |
| restart_regulates, restart_excursion, restart_stress | 0.85 to 0.95 V, 0.3 V, 1.95 V | 0.883 to 0.908 V, 0.115 V, 1.933 V | 0.890 to 0.909 V, 0.097 V, 1.936 V (fast, -20 C) |
| collapse_regulates, collapse_excursion, collapse_stress | 0.85 to 0.95 V, 0.3 V, 1.95 V | 0.891 to 0.905 V, 0.137 V, 1.931 V | 0.894 to 0.903 V, 0.113 V, 1.926 V |
| skipped_cycle_runt (phase bench) | at most 0.2 V | 0.55 mV (fast) | 0.55 mV (fast, block bench) |
| comp_offset_sigma (reported, 16 samples at tt) | none | 7.47 mV | 7.47 mV (block bench) |

The drawn core alone (signoff/pigrail_core.toml, row core_impedance at 1.65 V, at most 180 ohm) read 128.8 ohm at slow_hot, 114.1 ohm at fast and 100.9 ohm at tt with xa23dn and xzreset (`signoff run signoff/pigrail_core.toml`, extracted). At slow it reads 112.4 ohm, which is no clean impedance, since SA1's boosted gate still falls about 3.5 ns into phase B (listed as crossing_stage_cold).

The efficiency row misses at every corner on the extraction. The drawn wiring of the drivers and bootstraps, whose nets swing near or above VIN in every fired cycle, costs about 4.5 points at tt, and the row stands open in `signoff/pending` (note "Efficiency lost to the drawn wiring of the drivers and bootstraps"). At slow_hot and 1.7 V the extracted stage sometimes fires two cycles in a row, which the one-pulse row, held at tt and fast, allows at the slow corners by design.

The stress figure covers every MOS of pigrail_core, gate to source, gate to drain and drain to source, on the startup, restart, collapse, steady and psrr benches. At the supply-rejection bench's crest at the fast corner the input itself reaches 1.951 V, and a PMOS gate pulled to VSS by an edge that undershoots VSS by 20 to 30 mV sees 1.967 V on the schematic and 1.970 V on the extraction, so that row stands open in `signoff/pending` with its three recorded attempts.

The losses bench (`benches/losses.sp`) wires the six blocks as `spice/pigrail.spice` does, each supply through its own ammeter, and splits each block's input power into its static part (the median power of the cycles that fire nothing and follow a cycle that fired nothing) and its energy per fired cycle, at 0.5 mA and 1.8 V (`signoff sim signoff/pigrail.toml losses --corner tt,slow_hot --at vdd=1.8 --out /work/runs/losses2`, extracted core, this version less the steady bench's new start, which the losses bench does not use):

| block | tt: power | static | per fired cycle | slow_hot: power | static | per fired cycle |
|---|---|---|---|---|---|---|
| pigrail_core | 701.3 uW | 56.9 uW | 47.1 pJ | 743.3 uW | 76.5 uW | 40.7 pJ |
| of which beyond load, divider and the ideal loss of a 3:5 stage | 159.2 uW | | | 201.5 uW | | |
| pigrail_phase | 14.4 uW | 11.6 uW | 0.20 pJ | 14.7 uW | 11.2 uW | 0.21 pJ |
| pigrail_comp | 5.6 uW | 4.8 uW | 0.05 pJ | 6.1 uW | 5.2 uW | 0.05 pJ |
| pigrail_limcomp and pigrail_limit | 6.6 uW | 5.2 uW | 0.11 pJ | 5.6 uW | 4.8 uW | 0.05 pJ |
| pigrail_ctrl | 7.0 uW | 5.7 uW | 0.10 pJ | 7.5 uW | 5.6 uW | 0.11 pJ |
| efficiency on this bench | 61.45 % | | | 58.05 % | | |

The core's static part at 0.5 mA (56.9 uW at tt) is far above the whole IP's 24.76 uW with no pulses at no load (noload bench). The limiter's pass device sits in the core and recharges VLIM's 600 pF in the cycles after a fired one, so part of each fired cycle's driver energy may appear there; the core's current in those cycles was not measured device by device, and the question stands with the efficiency item in `signoff/pending`.

The drawn core (`make layout`, then `signoff run signoff/pigrail_core.toml`) passes Magic's DRC and the kit's KLayout deck with no error, netgen matches it against the schematic less its estimated wire loads, the planted layout fault is caught by LVS, and that configuration ended SIGNOFF PASS in the clean-clone sign-off run of commit b7acd1b, which gave its area as 572,100 um2 (1417.5 x 403.6 um). With xa23dn and xzreset it ends SIGNOFF PASS again at 570,260 um2 (1417.5 x 402.3 um, `signoff run signoff/pigrail_core.toml`), most of it the 1.2 nF output decap and the 600 pF of the limited supply, beside the array and never under it.

![Layout of pigrail_core](doc/layout_core.png)

![Cold start at tt](doc/startup_tt.png)

The cold start at typical, from the version before the slow_hot resizing (schematic, `make`, which wrote `build/startup_tt.png`, copied to `doc/`): the precharge brings VOUT to 0.84 V in about 0.85 us, pulsing then takes it to 0.900 V, and the lower plot shows single-pulse bursts at 0.5 mA.

## Sign-off

The project is judged by `signoff`, the group's sign-off command, which this project needs installed beside ngspice, Yosys and the SKY130 PDK. It runs the benches at the four corners of the locked file (tt, slow, slow_hot and fast) and holds every figure to the specification's rows in `signoff/pigrail.limits.toml` and the project's own rows in `signoff/pigrail.toml`. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which also names every part of the specification not built yet. Every row that is built is met or stands in `signoff/pending`, so this version ends SIGNOFF OPEN.

## Use

Two commands do all the set-up (Python packages from `requirements.txt`, the synthesised control logic, the sizing run):

| command | what it does |
|---|---|
| `make` | the main job: the whole circuit's cold start at typical (`signoff sim signoff/pigrail.toml startup --corner tt`), printed, with a plot of VOUT and the phases in `build/startup_tt.png` |
| `make test` | the tests: pytest over the sizing, measurement, divider, netlist and trim code, after the sizing run |

`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does after `make test`. `.ci/run` is the CI entry.

## Design

### Power stage and sizing

In phase A, C2 and C3 sit in parallel from VSS to node X and C1 is stacked from X to VOUT. In phase B, C1 sits between VIN and VOUT, and C2 and C3 are in series between VIN and VOUT. `pigrail/sizing.py` finds the charge multipliers from the charge balance of each phase (a_c = 0.4, 0.2, 0.2 and a_r = 0.4 for SA1, SB1, SB2, 0.2 for the rest), sets the slow limit R_SSL = (sum |a_c|)^2 / (C_tot f) and the fast limit R_FSL = sum R_i a_r,i^2 / D_i each to R_out / sqrt(2), and turns each R_i into a width with the resistance per micron that the switch bench (`benches/switch_ron.sp`) measures at that switch's own source voltage, body and drive. Both benches run at slow_hot, where the switches' resistance is highest. R_out is 133 ohm at 1.7 V and 50 MHz, chosen so that the stage bench reads under 150 ohm at slow_hot with the input at the 1.65 V trough of the supply-rejection sine, where 0.5 mA allows at most 180 ohm. `make sizing` reruns both benches and the script, and a test holds the netlist to its output.

| item | value |
|---|---|
| duty of phase A, phase B (slow_hot) | 0.364, 0.453 |
| C1, C2, C3 | 44, 22, 22 units of 30 x 30 um cap_mim_m3_1, 70.75, 35.37, 35.37 pF at the low-capacitance corner |
| SA1, SB2 (nfet, bootstrapped) | 39.55 um each, 36.8 ohm |
| SB5 (nfet, bootstrapped) | 19.77 um, 73.6 ohm |
| SA2, SA3 (nfet, VOUT to VLIM drive) | 19.79 um each, 73.6 ohm |
| SA4, SA5 (nfet, twice the balance) | 27.63 um each, 36.8 ohm |
| SB1 (pfet) | 105.05 um, 36.8 ohm |
| SB3, SB4 (pfet) | 52.52 um, 82.58 um, 73.6 ohm |
| R_SSL, R_FSL, R_out | 90.5, 86.0, 124.8 ohm |

The figures are the sizing run's (`make sizing`, schematic benches at slow_hot). SA4 and SA5 are drawn at twice their balanced width (`GROUND_SCALE` in the Makefile), since at the balance their drop put C2 and C3 bottom 0.21 V below VSS in phase A at the fast corner, and the gates beside those nodes over the devices' rating. The stage bench (`benches/rout.sp`, pigrail_phase driving pigrail_core with FIRE held high, 0.5 mA) reads 135.6 ohm against 0.6 VIN at slow_hot with VIN at 1.65 V (`signoff sim signoff/pigrail.toml rout --corner slow_hot` with xa23dn and xzreset, schematic; 136 ohm before them, when SA2 and SA3 still conducted early in phase B), which the project row stage_impedance holds to 180 ohm. At the balance it read 149 ohm. The stage bench reads about 6 % above sqrt(R_SSL^2 + R_FSL^2) where the two limits balance, and the switches lose overdrive at 1.65 V.

SA1, SB2 and SB5 are NMOS switches at VOUT with bootstrapped gates. Each bootstrap capacitor is charged from the limited supply VLIM while its switch is off, and a small latch and gate buffer between its plates drive the gate. The set device and its follower reach the latch through cascodes held at VLIM, so none of them sees the top plate. VLIM feeds every driver of the stage, both bootstraps and the output drivers of pigrail_phase. pigrail_limcomp reads VLIM through pigrail_limit (a res_high_po divider with a capacitive top) against VREF every cycle, and its latch holds a 10 um PMOS from VIN on for the next cycle when VLIM is below 1.76 V, into 600 pF of MOS decap. Below 1.76 V of input VLIM follows VIN, less the pass device's drop (about 40 mV at full load by hand estimate). SA1's capacitor has its bottom plate lifted to VOUT by the boosted gate itself. SB2 and SB5 share one capacitor that rides on C3 bottom. SA2 and SA3 are driven between VOUT and VLIM. The output carries 1.2 nF of nfet_01v8 decap, beside the array and never under it, and the input 0.1 nF. The drivers are scaled with the switches' gates.

### Control

| block | function |
|---|---|
| pigrail_phase | buffers CLK into CKI, delays it by 1.30 to 1.79 ns into CKD (phase bench, schematic, fast to slow, note "Clock-rate power of pigrail_phase"), and forms PHA from a later copy of CKD gated by FIRE up to the falling clock edge and PHB from the end of PHA plus a dead time to the next rising edge. Each delay is a res_high_po line into a C-element, so no slow edge draws crowbar current |
| pigrail_comp | PMOS-input StrongARM on CKI with an SR latch; 1 pF on each input gate holds the kick of each evaluation to 1.5 to 2.3 mV, and it decides in 0.40 to 1.17 ns with 100 fJ a cycle at tt (comparator bench with the 3 um tail, schematic, fast to slow) |
| pigrail_limcomp | the limiter's own StrongARM, lvt input pair of 24 x 2.5 um: 1.90 mV of input offset sigma, 8.62 mV at VLIM (limoffset bench, 16 samples at tt, schematic), where a second pigrail_comp gave 29 mV |
| pigrail_limit | 1.46 Mohm res_high_po divider of VLIM, 3.91 to 1, with a 13 x 13 um MIM from VLIM to its tap |
| pigrail_divider | 450 kohm res_high_po string with 15 tapered segments (8 mV a code, 0.836 to 0.956 V), 16 NMOS taps and a 1 pF speed-up capacitor from VOUT to FB |
| pigrail_ctrl | SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd: FIRE register on CKD, one-hot tap decoder, the precharge state, RUN (high once the precharge has ended) and a count of consecutive fired cycles |

After reset the control logic holds pulses off and precharges VOUT through a length-limited PMOS (about 2 mA at tt in an operating-point run of the device, schematic) with the divider at its lowest tap, until the comparator reads VOUT above 0.836 V. Pulsing from 0 V drove the flying-capacitor nodes to -0.7 V and the bootstrapped gates to 2.27 V in the startup bench at tt before the precharge was added (schematic).

While RUN is low (reset, EN low, the precharge) an inverter in pigrail_core on VLIM turns on long-channel hold devices across C1, C2 and C3, cascoded on C1 and C2, and from C2 and C3 bottom to VSS. Without them a long idle at ff and 85 C let SB1 and SB3 leak C1 up to VIN, and the next precharge lifted C1 top above VIN (2.216 V on SA1, idle bench, extracted core, note "A long idle charged C1 to VIN"). The same hold works through a power-up (note "A 40 ns power-up ramp lifted C1 top above VIN").

EN low returns the logic to the same precharge state at the next CKD edge, with the precharge device off while EN stays low. So does an output collapse, taken as 8 fired cycles in a row, which is more than any burst of the startup, restart and collapse benches (at most 5). The precharge device then carries the collapsed output until the comparator reads it above 0.836 V again.

### Ports

| port | direction | range |
|---|---|---|
| VIN | supply | 1.7 to 1.9 V |
| VOUT | output | 0.900 V, 0 to 0.5 mA, 1 nF outside |
| VSS | ground | 0 V |
| CLK | input | 50 MHz, VIN levels |
| VREF | input | 0.450 V |
| EN, RST_N | input | VIN levels |
| TRIM0 to TRIM3 | input | VIN levels, static |

The whole-circuit benches simulate the synthesised control netlist through the kit cells' transistors, at reltol = 1e-4, since the default tolerance misjudged the comparator's millivolt decisions while the stage switched.

### Trim

`pigrail/trim.py` is the production procedure. At 27 C, 1.8 V and 0.2 mA it reads the mean rail at code 8, sets code = 8 + round((0.900 V - V8) / 7.5 mV) within 0 to 15, on the step that a code makes in the mean rail at 0.2 mA rather than the divider's 8 mV (note "The trim's step at 0.2 mA"), and confirms with one more reading, which must lie within 5 mV of 0.900 V. The trim bench (`pigrail/trimbench.py`) runs it against the simulated circuit and then reads the mean at 0.05 and 0.5 mA at the corner's input and temperature, all in one ngspice session so that the mismatch draw holds. Each reading starts close to its own steady state (see the note "Trim readings that spent most of their time leaving the initial state"). FB's initial condition comes from two runs up to the release of reset, so that FB meets the string's ratio when the code's tap takes over, the flying capacitors and VLIM start from the reading before, and VOUT starts a few millivolts above the expected level. A reading at 0.2 mA waits 0.3 us after its first burst and averages whole burst periods over at least 0.5 us whose two halves agree within 1 mV, and one at 0.5 mA waits 0.2 us and averages at least 0.3 us. The heavy reading runs before the light one, which then takes its first two burst periods. The bench of the sign-off run of commit b7acd1b started every reading from one near-regulated state and so waited 1.4 us at 0.2 mA. An earlier one waited 0.5 us and accepted 2 mV, and so read up to about 10 mV low, which is why one code once seemed to move the rail by 10 mV.

## Cost

The whole-circuit transients start from a near-regulated state (the cold-start, restart and collapse benches excepted) and simulate 1.4 to 4.4 us each. A trim sample holds about 4.5 to 6 us of simulation in one ngspice session, since each reading starts near its own steady state. In the clean-clone run of `.ci/run` at commit b073f38, on 8 cores with the core extracted, the whole run took 3954 s of wall time and 24,341 s (406 minutes) of user CPU under `/usr/bin/time`, and the 16 trim samples 108.6 minutes of CPU by the trim bench's own records. That is over the 200 CPU minutes that CI aims at (listed as `ci_cost`). That run ended SIGNOFF OPEN on `signoff/pigrail.toml` and SIGNOFF FAIL on `signoff/pigrail_core.toml`, whose planted layout fault could not be built (mended in the next commits, not yet rerun). The run of commit b7acd1b, on the schematic with the older trim bench, used 440 minutes.

## Reference

A. F. Otero Flórez, "Design of the charge pump for a DC-DC converter using switched capacitors" (undergraduate thesis in Spanish, Universidad Industrial de Santander, 2013), chapters 1 and 3 for the charge-multiplier analysis and the output-impedance balance.
