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

The figures below are from the clean-clone run of `.ci/run` at commit f11c036 (empty HOME, the shared lock beside the clone, 8 cores), which runs `signoff run` on each configuration: `signoff/pigrail.toml` ended SIGNOFF OPEN (35 of 43 items; efficiency and stress_psrr missed and in `signoff/pending`, the model, logic and flow rows not built). Earlier clean-clone runs of this version (3a5c235, 7301044) each drew another layout, since the layout script ordered the decap straps by Python's string hashing (note "The layout changed from one run to the next"); d71e92b fixes the order, and its figures equal those of the run of 7301044 in every row. The clean-clone runs of 605d0d9 and f11c036 change only documents since d71e92b, and their figures equal its own in every row. Every whole-circuit bench simulates the drawn core extracted by Magic with capacitance only, and the other blocks (phase, comparators, limiter, divider and the synthesised control) from their schematics; signoff's table calls those rows "on the schematic" since not every cell is extracted. Each cell gives the range over the corners that its row names, with the corner of the worst figure. Every row at every corner is in build/signoff/pigrail/spec/table.md of a run. No figure comes from the model, which is not built yet, and no schematic-only run of this version was made, so the schematic column of earlier versions is dropped.

Magic writes each finger as its own device, and `pigrail/mergepar.py` (run by `make layout`) merges each group of parallel fingers into one instance with m. signoff matches that netlist against the schematic and Magic's own capacitance before each run.

| row | limit | extracted core, clean-clone run of f11c036 |
|---|---|---|
| regulates_typical (cold start, 0.5 mA, code 8) | 0.85 to 0.95 V | 0.9040 V at tt |
| regulates | 0.85 to 0.95 V | 0.8999 (slow_hot) to 0.9054 V (fast) |
| efficiency at 0.5 mA, 1.8 V | at least 62 % | 58.5 % (slow_hot), 59.3 % (slow), 61.8 % (tt), 62.1 % (fast), open |
| ripple at 0.5 mA | at most 40 mV | 8.3 to 21.8 mV (fast) |
| supply_rejection, 1 MHz output for 50 mV on VIN | at most 5 mV | 0.68 to 0.90 mV (tt) |
| load_step | at most 50 mV | 5.3 to 11.2 mV (fast) |
| no_load_current (tt, 27 C) | at most 30 uA | 16.9 uA |
| static_power (project row, noload bench, tt) | at most 25 uW | 24.76 uW |
| trimmed_light (4 samples a corner) | +-15 mV | -10.5 (slow, sample 3) to +6.7 mV |
| trimmed_heavy (4 samples a corner) | +-15 mV | -14.98 (slow, sample 3) to +2.9 mV |
| trim_pass (project row, every sample) | 1 | 1 in 16 of 16; confirmations -3.5 to +3.9 mV |
| untrimmed spread at code 8, 0.2 mA (reported) | none | -28.1 to +24.6 mV |
| one_pulse_bursts (project row, tt and fast) | at most 1 | 1 |
| stage_impedance at 1.65 V (project row, slow_hot) | at most 180 ohm | 121.1 ohm |
| core_impedance at 1.65 V (pigrail_core.toml) | at most 180 ohm | 107.2 (tt), 112.9 (slow), 119.7 (fast), 136.1 ohm (slow_hot) |
| stress_startup (every MOS of the core; corners, tt at -20 and 85 C, fast at -20 C) | at most 1.95 V | 1.922 V (fast), 1.840 V (tt ends), 1.929 V (fast, -20 C) |
| stress_steady | at most 1.95 V | 1.922 V (fast) |
| stress_psrr | at most 1.95 V | 1.963 V (fast), open |
| limiter_stress (firing every cycle, 4 samples at fast) | at most 1.95 V | 1.928 to 1.931 V |
| rail_excursion (cold start, same conditions as its stress rows) | at most 0.3 V | 0.095 V (fast), 0.073 V (tt ends), 0.085 V (fast, -20 C) |
| restart_regulates, restart_excursion, restart_stress | 0.85 to 0.95 V, 0.3 V, 1.95 V | 0.892 to 0.907 V, 0.095 V, 1.937 V (fast, -20 C) |
| idle_stress, idle_excursion (restart from the idle state, tt and fast, fast at -20 C) | 1.95 V, 0.3 V | 1.929 V (fast, -20 C), 0.096 V (fast) |
| collapse_regulates, collapse_excursion, collapse_stress | 0.85 to 0.95 V, 0.3 V, 1.95 V | 0.892 to 0.904 V, 0.117 V, 1.933 V |
| powerup_slow_stress, _excursion (2 us ramp, fast at -20 and 85 C) | 1.95 V, 0.3 V | 1.933 V, 0.095 V |
| powerup_fast_stress, _excursion (40 ns ramp, fast at -20 and 85 C) | 1.95 V, 0.3 V | 1.935 V (-20 C), 0.097 V |
| skipped_cycle_runt (phase bench) | at most 0.2 V | 1.2 mV (slow_hot, block bench) |
| comp_offset_sigma (reported, 16 samples at tt) | none | 7.47 mV (block bench) |
| limiter_offset_sigma, limiter_threshold_sigma (reported, 16 samples at tt) | none | 1.90 mV at the input, 8.62 mV at VLIM (block bench) |

The trimmed rows hold with almost no room at one sample: slow sample 3 trims to -3.2 mV at 27 C and then reads -14.98 mV at 0.5 mA and -10.5 mV at 0.05 mA at -20 C and 1.7 V, where the other slow samples move by -3.2 to -7.1 mV at 0.5 mA. The rail's step a code at 0.2 mA spans 7.3 to 8.1 mV over the sixteen samples (6.9 to 8.0 mV on the layout of 3a5c235, where fast sample 1 confirmed 0.1 mV inside the window). Both rows are met, so neither stands in `signoff/pending`; they are written down here and in the note "The trim's step at 0.2 mA" until the model's trim yield, not built yet, shows how often such parts fail. The samples are probably not the parts of earlier runs: the devices added in this version come before the comparator in the netlist and draw their mismatch from the same seeded sequence, so an earlier run's sample 3 is likely another part (not checked device by device).

The efficiency row misses at slow_hot, slow and tt on the extraction and is met at fast. The drawn wiring of the drivers and bootstraps, whose nets swing near or above VIN in every fired cycle, costs about 4.5 points at tt (note "Efficiency lost to the drawn wiring of the drivers and bootstraps"), and the hand-drawn core that is the next piece of work addresses it. The steady bench now starts from the regulated state, which moved its tt figure from 61.2 to about 62 % in runs of the same circuit (note "Simulator settings and the cost of CI"); the clean-clone run reads 61.8 %, and a 3 us figure scatters by about 0.3 point from one numerical path to the next.

The stress figure covers every MOS of pigrail_core, gate to source, gate to drain and drain to source, on the startup, restart, idle, collapse, power-up, steady, limiter and psrr benches. At the supply-rejection bench's crest at the fast corner the input itself reaches 1.951 V, and a PMOS gate pulled to VSS by an edge that undershoots VSS sees 1.963 V, so that row stands open in `signoff/pending` with its three recorded attempts.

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

The core's static part at 0.5 mA (56.9 uW at tt) is far above the whole IP's 24.76 uW with no pulses at no load (noload bench, clean-clone run of f11c036). The limiter's pass device sits in the core and recharges VLIM's 600 pF in the cycles after a fired one, so part of each fired cycle's driver energy may appear there; the core's current in those cycles was not measured device by device, and the question stands with the efficiency item in `signoff/pending`.

The drawn core (`make layout`, then `signoff run signoff/pigrail_core.toml`) passes Magic's DRC and the kit's KLayout deck with no error, netgen matches it against the schematic less its estimated wire loads, and the planted layout fault is caught by LVS. In the clean-clone run of f11c036 that configuration ended SIGNOFF PASS at 575,930 um2 (1417.5 x 406.3 um, with the hold devices), most of it the 1.2 nF output decap and the 600 pF of the limited supply, beside the array and never under it. The layout script still places by search and routes through a channel; its replacement by a hand floorplan is the next piece of work (review finding R22).

![Layout of pigrail_core](doc/layout_core.png)

The layout picture comes from `make layout-png` on the layout of this version, with the hold devices; the script that draws it is to be replaced by a hand floorplan.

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

The figures are the sizing run's (`make sizing`, schematic benches at slow_hot). SA4 and SA5 are drawn at twice their balanced width (`GROUND_SCALE` in the Makefile), since at the balance their drop put C2 and C3 bottom 0.21 V below VSS in phase A at the fast corner, and the gates beside those nodes over the devices' rating. The stage bench (`benches/rout.sp`, pigrail_phase driving pigrail_core with FIRE held high, 0.5 mA) reads 121.1 ohm against 0.6 VIN at slow_hot with VIN at 1.65 V on the extracted core (clean-clone run of f11c036, with the narrower switches that the longer phase A of the resistive delays gives; 135.6 ohm on the schematic of the version before, whose phase A at slow_hot was 0.328), which the project row stage_impedance holds to 180 ohm. An earlier version at the balance of SA4 and SA5 read 149 ohm.

SA1, SB2 and SB5 are NMOS switches at VOUT with bootstrapped gates. Each bootstrap capacitor is charged from the limited supply VLIM while its switch is off, and a small latch and gate buffer between its plates drive the gate. The set device and its follower reach the latch through cascodes held at VLIM, so none of them sees the top plate. VLIM feeds every driver of the stage, both bootstraps and the output drivers of pigrail_phase. pigrail_limcomp reads VLIM through pigrail_limit (a res_high_po divider with a capacitive top) against VREF every cycle, and its latch holds a 10 um PMOS from VIN on for the next cycle when VLIM is below 1.76 V, into 600 pF of MOS decap. Below 1.76 V of input VLIM follows VIN, less the pass device's drop (about 40 mV at full load by hand estimate). SA1's capacitor has its bottom plate lifted to VOUT by the boosted gate itself. SB2 and SB5 share one capacitor that rides on C3 bottom. SA2 and SA3 are driven between VOUT and VLIM. The output carries 1.2 nF of nfet_01v8 decap, beside the array and never under it, and the input 0.1 nF. The drivers are scaled with the switches' gates.

### Control

| block | function |
|---|---|
| pigrail_phase | buffers CLK into CKI, delays it by 1.30 to 1.79 ns into CKD (phase bench, schematic, fast to slow, clean-clone run of 605d0d9, note "Clock-rate power of pigrail_phase"), and forms PHA from a later copy of CKD gated by FIRE up to the falling clock edge and PHB from the end of PHA plus a dead time to the next rising edge. Each delay is a res_high_po line into a C-element, so no slow edge draws crowbar current |
| pigrail_comp | PMOS-input StrongARM on CKI with an SR latch; 1 pF on each input gate holds the kick of each evaluation to 1.5 to 2.3 mV, and it decides in 0.40 to 1.17 ns with 100 fJ a cycle at tt (comparator bench, schematic, fast to slow, `signoff sim signoff/pigrail.toml comp --corner tt,slow,slow_hot,fast --out /work/runs/comp` at 605d0d9) |
| pigrail_limcomp | the limiter's own StrongARM, lvt input pair of 24 x 2.5 um: 1.90 mV of input offset sigma, 8.62 mV at VLIM (limoffset bench, 16 samples at tt, schematic), where a second pigrail_comp gave 29 mV |
| pigrail_limit | 1.46 Mohm res_high_po divider of VLIM, 3.91 to 1, with a 13 x 13 um MIM from VLIM to its tap |
| pigrail_divider | 450 kohm res_high_po string with 15 tapered segments (8 mV a code, 0.836 to 0.956 V), 16 NMOS taps and a 1 pF speed-up capacitor from VOUT to FB |
| pigrail_ctrl | SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd: FIRE register on CKD, one-hot tap decoder, the precharge state, RUN (high once the precharge has ended) and a count of consecutive fired cycles |

After reset the control logic holds pulses off and precharges VOUT through a length-limited PMOS (2.0 mA at tt with VOUT anywhere from 0 to 0.84 V, DC sweep of the device alone, schematic, run at 605d0d9 in /work/runs/pre_op) with the divider at its lowest tap, until the comparator reads VOUT above 0.836 V. Pulsing from 0 V drove the flying-capacitor nodes to -0.7 V and the bootstrapped gates to 2.27 V in the startup bench at tt before the precharge was added (schematic).

While RUN is low (reset, EN low, the precharge) an inverter in pigrail_core on VLIM turns on long-channel hold devices across C1, C2 and C3, cascoded on C1 and C2, and from C2 and C3 bottom to VSS. The limiter, and with it VLIM and the hold, works only while CLK runs. A start after CLK has stopped, with RST_N released as CLK resumes, puts the core's devices above their 1.95 V rating. Without the hold devices a long idle at ff and 85 C let SB1 and SB3 leak C1 up to VIN, and the next precharge lifted C1 top above VIN (2.216 V on SA1, idle bench, extracted core, note "A long idle charged C1 to VIN"). The same hold works through a power-up (note "A 40 ns power-up ramp lifted C1 top above VIN").

EN low returns the logic to the same precharge state at the next CKD edge, with the precharge device off while EN stays low. So does an output collapse, taken as 8 fired cycles in a row, which is more than any burst of the startup, restart and collapse benches (at most 5). The precharge device then carries the collapsed output until the comparator reads it above 0.836 V again.

### Ports

| port | direction | range |
|---|---|---|
| VIN | supply | 1.7 to 1.9 V |
| VOUT | output | 0.900 V, 0 to 0.5 mA, 1 nF outside |
| VSS | ground | 0 V |
| CLK | input | 50 MHz, VIN levels, running whenever VIN is present |
| VREF | input | 0.450 V |
| EN, RST_N | input | VIN levels |
| TRIM0 to TRIM3 | input | VIN levels, static |

The whole-circuit benches simulate the synthesised control netlist through the kit cells' transistors, at reltol = 1e-4, since the default tolerance misjudged the comparator's millivolt decisions while the stage switched.

### Trim

`pigrail/trim.py` is the production procedure. At 27 C, 1.8 V and 0.2 mA it reads the mean rail at code 8, sets code = 8 + round((0.900 V - V8) / 7.5 mV) within 0 to 15, on the step that a code makes in the mean rail at 0.2 mA rather than the divider's 8 mV (note "The trim's step at 0.2 mA"), and confirms with one more reading, which must lie within 5 mV of 0.900 V. The trim bench (`pigrail/trimbench.py`) runs it against the simulated circuit and then reads the mean at 0.05 and 0.5 mA at the corner's input and temperature, all in one ngspice session so that the mismatch draw holds. Each reading starts close to its own steady state (see the note "Trim readings that spent most of their time leaving the initial state"). FB's initial condition comes from two runs up to the release of reset, so that FB meets the string's ratio when the code's tap takes over, the flying capacitors and VLIM start from the reading before, and VOUT starts a few millivolts above the expected level. A reading at 0.2 mA waits 0.3 us after its first burst and averages whole burst periods over at least 0.5 us whose two halves agree within 1 mV, and one at 0.5 mA waits 0.2 us and averages at least 0.3 us. The heavy reading runs before the light one, which then takes its first two burst periods. The bench of the sign-off run of commit b7acd1b started every reading from one near-regulated state and so waited 1.4 us at 0.2 mA. An earlier one waited 0.5 us and accepted 2 mV, and so read up to about 10 mV low, which is why one code once seemed to move the rail by 10 mV.

The comparator's kick leaves a mean current in its inputs. In a 2.6 us run at tt and 0.2 mA of the version before the limited supply (one mismatch draw), FB sat 5.1 mV below VOUT/2 and the reference input 2.0 mV below VREF between evaluations, about 45 nA and 18 nA through 112 kohm, which moves the set point by some 6 mV. The trim takes it out at 0.2 mA. How it changes with load and corner has not been analysed, and the trimmed rows, which are met, are the only check of it until the model's set-point error is built.

## Cost

The clean-clone run of `.ci/run` at commit f11c036 (empty HOME, the shared lock beside the clone, 8 cores, extracted core) took 1:03:06 of wall time and 21,773 s (363 minutes) of user CPU under `/usr/bin/time -v`. The clean-clone run of 605d0d9, with nothing beside the clone, took 328 minutes, and the runs of d71e92b, 3a5c235 and 7301044 took 370, 385 and 350 minutes. That is against 432 minutes at commit 58031fe and the 180 that CI must stay within on a 2-core machine, so `ci_cost` stays open in `signoff/pending`. Every run uses the KLU solver, which gives the same timepoints and figures at about 0.73 of the CPU, and each startup condition runs once; looser time-step control, device bypass and Gear integration moved the figures and were not taken (note "Simulator settings and the cost of CI"). The idle, power-up, limiter and limoffset benches cost 27 CPU-minutes of the run of f11c036.

Each bench's runs, simulated microseconds and CPU-minutes in the run of f11c036, from `python3 -m pigrail.cost build/signoff/pigrail/spec build/signoff/pigrail_core/spec` (a deck's time is the span from the deck that signoff writes to the end of its log, one single-threaded ngspice each, eight at a time; a trim sample gives its own CPU). The table's total is below the run's user CPU by the tests, synthesis, sizing, layout, extraction and matching, about 21 minutes:

| bench | runs | simulated us | CPU-minutes |
|---|---|---|---|
| pigrail: trim | 16 | 78.6 | 112.1 |
| pigrail: steady | 8 | 24.0 | 42.3 |
| pigrail: startup | 7 | 24.5 | 39.4 |
| pigrail: psrr | 4 | 17.6 | 35.7 |
| pigrail_core: core_rout | 4 | 6.0 | 25.8 |
| pigrail: loadstep | 4 | 12.4 | 19.9 |
| pigrail: restart | 6 | 13.2 | 19.3 |
| pigrail: collapse | 4 | 5.6 | 9.3 |
| pigrail: limoffset | 16 | 97.6 | 7.5 |
| pigrail: powerup_slow | 2 | 7.2 | 7.1 |
| pigrail: idle | 3 | 4.8 | 6.3 |
| pigrail: offset | 16 | 97.6 | 5.8 |
| pigrail: powerup_fast | 2 | 3.2 | 4.3 |
| pigrail: noload | 1 | 2.0 | 2.7 |
| pigrail: limiter | 4 | 4.0 | 2.1 |
| pigrail: phase | 4 | 0.7 | 1.4 |
| pigrail: rout | 1 | 1.5 | 0.6 |
| all | 102 | 400.5 | 341.6 |

The trim samples are about a third of the whole; the steady bench's efficiency row at 1.8 V repeats its tt run (eight runs, seven conditions), since the locked rows ask for both. A deck's CPU varies by some 10 to 20 % between runs with the machine's load (trim 134.5 CPU-minutes in the run of 3a5c235).

## Reference

A. F. Otero Flórez, "Design of the charge pump for a DC-DC converter using switched capacitors" (undergraduate thesis in Spanish, Universidad Industrial de Santander, 2013), chapters 1 and 3 for the charge-multiplier analysis and the output-impedance balance.
