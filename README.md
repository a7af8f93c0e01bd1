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

The stage was resized in this version at slow_hot (ss, 1.7 V, 85 C), the corner added for the switches' worst resistance, so the figures of the first sign-off run no longer apply. The figures below come from single-bench runs of this version on the schematic with estimated wire loads (`signoff sim signoff/pigrail.toml BENCH --corner CORNER`, each named by its bench and corner). The sign-off run of this version (`signoff run signoff/pigrail.toml`, as CI runs it) records every row at every corner in build/signoff/pigrail/spec/table.md, and the rows that it leaves open stand in `signoff/pending`. No figure in the table comes from the model, which is not built yet. Every bench now simulates the extracted core in place of its schematic, whose estimated wire loads are gone, so the table's figures predate the extraction. The first whole-circuit figure on the extraction is below it.

| row | limit | figure | run | source |
|---|---|---|---|---|
| regulates_typical, regulates (mean output after a cold start, 0.5 mA, code 8) | 0.85 to 0.95 V | 0.9035 V at tt, 0.8982 to 0.9068 V over the four corners | startup of the clean-clone sign-off run | schematic |
| efficiency at 0.5 mA, 1.8 V | at least 62 % | 63.8 % at slow_hot (66.4 % tt, 65.8 % slow, 66.1 % fast) | steady of the clean-clone sign-off run | schematic |
| ripple at 0.5 mA | at most 40 mV | 12.5 mV (18.8 mV at 1.8 V) | steady, slow_hot | schematic |
| 1 MHz output for 50 mV at 1 MHz on VIN | at most 5 mV | 1.15 mV worst of four corners (5.33 mV at slow_hot before the resizing) | psrr of the clean-clone sign-off run | schematic |
| trimmed error at 0.05 mA, 4 samples a corner | +-15 mV | -5.0 to +4.2 mV over 16 samples (-2.3 to +4.5 mV at tt) | trim of the clean-clone sign-off run, tt, slow, slow_hot, fast | schematic |
| trimmed error at 0.5 mA, 4 samples a corner | +-15 mV | -11.2 to +1.0 mV over 16 samples, worst at slow_hot | trim of the clean-clone sign-off run | schematic |
| untrimmed spread at code 8, 0.2 mA (reported) | none | -4.3 to +12.4 mV | trim, tt, 4 samples | schematic |
| trim_pass (project row, every sample) | 1 | 1 in 16 of 16 samples | trim of the clean-clone sign-off run | schematic |
| stage_impedance (project row) at 1.65 V | at most 180 ohm | 149 ohm | rout, slow_hot at 1.65 V | schematic |
| stress_startup, stress_steady, stress_psrr (project rows, every MOS of the core) | at most 1.95 V | 2.61 V, 2.48 V, 2.43 V, open | startup tt; steady and psrr slow_hot | schematic |
| rail_excursion (project row) | at most 0.3 V | 0.167 V | startup, tt at -20, 27 and 85 C | schematic |
| comp_offset_sigma (project row, reported) | none | 7.5 mV, mean -1.9 mV | offset, tt, 16 samples | schematic |
| efficiency, stretch, extracted | at least 72 % | 63.8 %, missed, schematic only | steady, slow_hot | schematic |

The stress figure now covers every MOS of pigrail_core, gate to source, gate to drain and drain to source. It shows that the set follower of the shared SB2 and SB5 bootstrap sees 2.6 V from gate to source on every fired pulse, which the earlier figure over the three switches' gates did not reach. The repair of the bootstrap drivers is open in `signoff/pending`.

The losses bench (`benches/losses.sp`) wires the five blocks as `spice/pigrail.spice` does, with each supply through its own ammeter. At slow_hot and 1.8 V (schematic) it gives the table below, whose efficiency equals the steady bench's figure.

| block | input power at 0.5 mA |
|---|---|
| pigrail_core, of which 450.8 uW reaches the load, 1.6 uW the divider and 89.4 uW is the ideal loss of a 3:5 stage | 657.6 uW |
| pigrail_core beyond its ideal loss (drivers, bootstraps, bottom plates) | 115.8 uW |
| pigrail_phase | 38.5 uW |
| pigrail_comp | 6.5 uW |
| pigrail_ctrl | 3.6 uW |

The drawn core (`make layout`, then `signoff run signoff/pigrail_core.toml`) passes Magic's DRC and the kit's KLayout deck with no error, netgen matches its 76 devices against the schematic, and the planted layout fault is caught by LVS. Its area is 394,240 um2 (1019.5 x 386.7 um), most of it the 1.2 nF output decap beside the array. The capacitance-only extraction misses its own row, at most 180 ohm at VIN = 1.65 V, at the slow process:

| corner, VIN 1.65 V | core_rout, extracted | core_rout, schematic |
|---|---|---|
| tt | 159.3 ohm | not run |
| slow | 228.9 ohm | 111.6 ohm |
| slow_hot | 203.5 ohm | 135.3 ohm |
| fast | 130.8 ohm | not run |

The extracted figures come from `signoff run signoff/pigrail_core.toml --only spec`, the schematic ones from `signoff sim signoff/pigrail_core.toml core_rout --corner CORNER --at vdd=1.65 --schematic`. The bootstrap latch's inner node carries about 22 fF of wiring against a 12.5 fF reset kick, so the boosted gates turn off late (doc/notes/core-extracted-latch-node.md). On the extraction the steady bench gives 59.7 % efficiency at tt and 1.8 V against 69.0 % on the schematic, with 20.9 mV of ripple and single-pulse bursts on both (`signoff sim signoff/pigrail.toml steady --corner tt`, with and without `--schematic`). One such run costs about 820 s of CPU on the extraction and 200 s on the schematic.

![Layout of pigrail_core](doc/layout_core.png)

![Cold start at tt](doc/startup_tt.png)

The cold start at typical, from the version before the slow_hot resizing (schematic, `make`, which wrote `build/startup_tt.png`, copied to `doc/`): the precharge brings VOUT to 0.84 V in about 0.85 us, pulsing then takes it to 0.900 V, and the lower plot shows single-pulse bursts at 0.5 mA.

## Sign-off

The project is judged by `signoff`, the group's sign-off command, which this project needs installed beside ngspice, Yosys and the SKY130 PDK. It runs the benches at the typical, slow and fast corners and holds every figure to the specification's rows in `signoff/pigrail.limits.toml` and the project's own rows in `signoff/pigrail.toml`. The last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which also names every part of the specification not built yet. Every row that is built is met or stands in `signoff/pending`, so this version ends SIGNOFF OPEN.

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
| duty of phase A, phase B (slow_hot) | 0.333, 0.453 |
| C1, C2, C3 | 44, 22, 22 units of 30 x 30 um cap_mim_m3_1, 70.75, 35.37, 35.37 pF at the low-capacitance corner |
| SA1, SB2 (nfet, bootstrapped) | 41.44 um each, 35.1 ohm |
| SB5 (nfet, bootstrapped) | 20.72 um, 70.3 ohm |
| SA2, SA3 (nfet, VOUT to VIN drive) | 20.73 um each, 70.3 ohm |
| SA4, SA5 (nfet) | 14.47 um each, 70.3 ohm |
| SB1 (pfet) | 110.06 um, 35.1 ohm |
| SB3, SB4 (pfet) | 55.03 um, 86.52 um, 70.3 ohm |
| R_SSL, R_FSL, R_out | 90.5, 94.0, 130.5 ohm |

The figures are the sizing run's (`make sizing`, schematic benches at slow_hot). The stage bench (`benches/rout.sp`, pigrail_phase driving pigrail_core with FIRE held high, 0.5 mA) reads 149 ohm against 0.6 VIN at slow_hot with VIN at 1.65 V (`signoff sim signoff/pigrail.toml rout --corner slow_hot --at vdd=1.65`, schematic), which the project row stage_impedance holds to 180 ohm. A first aim of 137 ohm read 154 ohm. The stage bench reads about 6 % above sqrt(R_SSL^2 + R_FSL^2) where the two limits balance, and the switches lose overdrive at 1.65 V.

SA1, SB2 and SB5 are NMOS switches at VOUT with bootstrapped gates. Each bootstrap capacitor is charged to VIN while its switch is off, and a small latch and gate buffer between its plates drive the gate, so that no gate sees much more than VIN. SA1's capacitor has its bottom plate lifted to VOUT by the boosted gate itself. SB2 and SB5 share one capacitor that rides on C3 bottom. SA2 and SA3 are driven between VOUT and VIN. The output carries 1.2 nF of nfet_01v8 decap, beside the array and never under it, and the input 0.1 nF. The drivers are scaled with the switches' gates.

### Control

| block | function |
|---|---|
| pigrail_phase | buffers CLK into CKI, delays it by 1.3 to 1.8 ns into CKD (phase bench, schematic, fast to slow), and forms PHA from a later copy of CKD gated by FIRE up to the falling clock edge and PHB from the end of PHA plus a dead time to the next rising edge |
| pigrail_comp | PMOS-input StrongARM on CKI with an SR latch; 1 pF on each input gate holds the kick of each evaluation to 1.6 to 2.4 mV (comparator bench, schematic, slow to fast) |
| pigrail_divider | 450 kohm res_high_po string with 15 tapered segments (8 mV a code, 0.836 to 0.956 V), 16 NMOS taps and a 1 pF speed-up capacitor from VOUT to FB |
| pigrail_ctrl | SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd: FIRE register on CKD, one-hot tap decoder, and the start-up precharge |

After reset the control logic holds pulses off and precharges VOUT through a length-limited PMOS (about 2 mA at tt in an operating-point run of the device, schematic) with the divider at its lowest tap, until the comparator reads VOUT above 0.836 V. Pulsing from 0 V drove the flying-capacitor nodes to -0.7 V and the bootstrapped gates to 2.27 V in the startup bench at tt before the precharge was added (schematic).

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

`pigrail/trim.py` is the production procedure. At 27 C, 1.8 V and 0.2 mA it reads the mean rail at code 8, sets code = 8 + round((0.900 V - V8) / 8 mV) within 0 to 15, and confirms with one more reading, which must lie within 5 mV of 0.900 V. The trim bench (`pigrail/trimbench.py`) runs it against the simulated circuit and then reads the mean at 0.05 and 0.5 mA at the corner's input and temperature, all in one ngspice session so that the mismatch draw holds. Every reading starts from the flying-capacitor state of 0.5 mA, and at 0.2 mA the mean rose by about 16 mV over the first 1.2 us at tt, so the tester's reading at 0.2 mA waits 1.4 us and averages whole burst periods over at least 0.5 us whose two halves agree within 1 mV. The earlier bench waited 0.5 us and accepted 2 mV, and so read up to about 10 mV low, which is why one code once seemed to move the rail by 10 mV.

## Cost

The whole-circuit transients start from a near-regulated state (the cold-start bench excepted) and simulate 2 to 4.4 us each. At reltol = 1e-4 one microsecond of the whole circuit costs about 40 s of CPU on this machine. The longest single job is a trim sample, about 8 us of simulation in one ngspice session and 280 to 365 s of CPU at tt (trim bench records of this version). The sign-off run holds 16 trim samples, the startup bench at both temperature ends of every corner and 16 comparator offset samples; its spec check took 2064 s of wall time on 8 cores in a clean-clone run of .ci/run that shared the machine with other simulations, so the figure is an upper bound, and its CPU time was not recorded.

## Reference

A. F. Otero Flórez, "Design of the charge pump for a DC-DC converter using switched capacitors" (undergraduate thesis in Spanish, Universidad Industrial de Santander, 2013), chapters 1 and 3 for the charge-multiplier analysis and the output-impedance balance.
