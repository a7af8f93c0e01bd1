Crossings
=========

The sign-off corners hold the slow process at the bottom of the input range and the fast
process at its top and at 85 C, which bound the stage's headroom and its stress. The crossings
pair the other ends of the specification's ranges: the slow process cold at 1.9 V, the fast
process hot at 1.7 V and cold at 1.9 V, and each process against the opposite resistor and
capacitor corner. They are run outside CI and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 14 14 14

   * - Crossing
     - Process
     - VIN
     - Temperature
     - Resistors
     - Capacitors
   * - slow_cold_high
     - ss
     - 1.9 V
     - -20 C
     - high
     - low
   * - fast_hot_low
     - ff
     - 1.7 V
     - 85 C
     - low
     - high
   * - fast_cold_high
     - ff
     - 1.9 V
     - -20 C
     - low
     - high
   * - slow_passives_fast
     - ss
     - 1.7 V
     - 85 C
     - low
     - high
   * - fast_passives_slow
     - ff
     - 1.9 V
     - 85 C
     - high
     - low

Running
-------

``make crossings`` runs the block benches (phase, comp, divider, offset, ron, rout) and the
whole-circuit benches (startup, steady) at each crossing with
``crossings/pigrail_crossings.toml``, which includes ``signoff/pigrail.toml``, so the benches
and rows are those of the sign-off. Each crossing's printout is kept as
``build/cross/CROSSING_blocks.txt`` and ``build/cross/CROSSING_circuit.txt`` beside the run
folders of the same names. The target never runs in CI and holds at most two simulations at a
time.

The rows' own settings still apply at a crossing:

- startup and steady run at the crossing's own temperature only (``--at temp``), so the
  startup rows' list of both temperature ends does not add a run here. The first crossing,
  slow_cold_high, was run before that setting (its block benches by hand, with the target's
  command), and its startup bench ran at -20 C twice and at 85 C once.
- steady runs twice, at the crossing's input for ripple, bursts and stress, and at 1.8 V for
  the efficiency row.
- rout runs at 1.65 V, from its row, whatever the crossing's input. Its run at slow_cold_high
  is therefore the slow sign-off corner at 1.65 V, a corner at which the row is not held.
- offset draws 16 mismatch samples with the sign-off's seeds. Every other bench runs without
  mismatch.

The runs were made on the circuit of commit af5fce3, before the bootstrap drivers' reset kick
grew from 2.5 x 2.5 um to 6 x 6 um. Every figure below comes from the schematic with its estimated wire loads and the synthesised
netlist of pigrail_ctrl. None comes from the model, which is not built yet, or from an
extracted layout.

Not run
-------

The trim bench was not run at any crossing, because a sample costs four readings of the whole
circuit in one ngspice session, with up to 60 minutes a run, and the sign-off draws four
samples a corner. The trimmed error at the crossings is therefore unknown. The psrr, loadstep,
noload, losses, restart and collapse benches were not run either, so the supply rejection, the
load-step droop and the stress and excursion after EN low or an output collapse are known at
the sign-off corners only.

Results
-------

The run folders are under ``build/cross``. Met and missed refer to the sign-off rows of each
bench at their own limits: skipped_cycle_runt for phase, stage_impedance for rout, regulates,
stress_startup and rail_excursion for startup, and efficiency, ripple, one_pulse_bursts and
stress_steady for steady. "Read" marks figures that no row holds, which were read against the
design. The steady figures are at the crossing's input unless 1.8 V is named.

.. list-table::
   :header-rows: 1
   :widths: 16 10 44 16 14

   * - Crossing
     - Bench
     - Figures
     - Verdict
     - Run folder
   * - slow_cold_high
     - phase
     - dead time 0.70 ns, CKD delay 1.51 ns, duty 0.386 and 0.461, runt 0.45 mV
     - runt met, the rest read
     - slow_cold_high_blocks
   * - slow_cold_high
     - comp, offset
     - correct decision, 0.62 ns, kick 2.3 mV; offset sigma 7.55 mV, -16.3 to 11.3 mV
     - read, offset reported
     - slow_cold_high_blocks
   * - slow_cold_high
     - divider
     - code 8 at 900.0 mV, steps 7.99 to 8.02 mV, FB follows 98.2 % of a step
     - read
     - slow_cold_high_blocks
   * - slow_cold_high
     - ron
     - 924 (SA1, SB2, SB5), 934 (SA2, SA3), 687 (SA4, SA5), 3288 (SB1, SB3), 5218 (SB4) ohm um
     - read
     - slow_cold_high_blocks
   * - slow_cold_high
     - rout
     - -76.5 ohm, VOUT 1.028 V above 0.6 VIN at 1.65 V
     - missed (see below), though signoff prints it met
     - slow_cold_high_blocks
   * - slow_cold_high
     - startup
     - 0.906 V, settles in 0.93 us, excursion 0.102 V, stress 1.942 V (xlimp gate-source);
       at 85 C 0.905 V, 0.114 V, 1.936 V
     - met
     - slow_cold_high_circuit
   * - slow_cold_high
     - steady
     - ripple 23.7 mV, single pulses, stress 1.941 V; efficiency 65.9 % at 1.8 V
     - met
     - slow_cold_high_circuit
   * - fast_hot_low
     - phase
     - dead time 0.64 ns, CKD delay 1.57 ns, duty 0.379 and 0.465, runt 0.53 mV
     - runt met, the rest read
     - fast_hot_low_blocks
   * - fast_hot_low
     - comp, offset
     - correct decision, 0.50 ns, kick 1.8 mV; offset sigma 7.65 mV, -17.1 to 10.1 mV
     - read, offset reported
     - fast_hot_low_blocks
   * - fast_hot_low
     - divider
     - code 8 at 900.0 mV, steps 7.98 to 8.01 mV, FB follows 98.6 %
     - read
     - fast_hot_low_blocks
   * - fast_hot_low
     - ron
     - 1195, 1213, 911, 3181, 4617 ohm um
     - read
     - fast_hot_low_blocks
   * - fast_hot_low
     - rout
     - 103.2 ohm at 1.65 V
     - met
     - fast_hot_low_blocks
   * - fast_hot_low
     - startup
     - 0.900 V, settles in 1.55 us, excursion 0.122 V, stress 1.796 V
     - met
     - fast_hot_low_circuit
   * - fast_hot_low
     - steady
     - ripple 15.2 mV, single pulses, stress 1.801 V; efficiency 65.4 % at 1.8 V
     - met
     - fast_hot_low_circuit
   * - fast_cold_high
     - phase
     - dead time 0.51 ns, CKD delay 1.09 ns, duty 0.418 and 0.471, runt 0.38 mV
     - runt met, the rest read
     - fast_cold_high_blocks
   * - fast_cold_high
     - comp, offset
     - correct decision, 0.42 ns, kick 1.9 mV; offset sigma 7.62 mV, -16.3 to 9.7 mV
     - read, offset reported
     - fast_cold_high_blocks
   * - fast_cold_high
     - divider
     - code 8 at 899.9 mV, steps 7.98 to 8.02 mV, FB follows 98.5 %
     - read
     - fast_cold_high_blocks
   * - fast_cold_high
     - ron
     - 547, 552, 463, 2756, 3982 ohm um
     - read
     - fast_cold_high_blocks
   * - fast_cold_high
     - rout
     - 86.7 ohm at 1.65 V
     - met
     - fast_cold_high_blocks
   * - fast_cold_high
     - startup
     - 0.908 V, settles in 0.98 us, excursion 0.114 V, stress 1.932 V
     - met
     - fast_cold_high_circuit
   * - fast_cold_high
     - steady
     - ripple 29.1 mV, single pulses, stress 1.933 V; efficiency 68.3 % at 1.8 V
     - met
     - fast_cold_high_circuit
   * - slow_passives_fast
     - phase
     - dead time 0.88 ns, CKD delay 2.25 ns, duty 0.328 and 0.452, runt 0.51 mV
     - runt met, the rest read
     - slow_passives_fast_blocks
   * - slow_passives_fast
     - comp, offset
     - correct decision, 0.75 ns, kick 1.7 mV; offset sigma 7.50 mV, -16.9 to 9.9 mV
     - read, offset reported
     - slow_passives_fast_blocks
   * - slow_passives_fast
     - divider
     - code 8 at 900.0 mV, steps 7.99 to 8.02 mV, FB follows 98.5 %
     - read
     - slow_passives_fast_blocks
   * - slow_passives_fast
     - ron
     - 1456, 1457, 1017, 3868, 6081 ohm um
     - read
     - slow_passives_fast_blocks
   * - slow_passives_fast
     - rout
     - 121.1 ohm at 1.65 V
     - met
     - slow_passives_fast_blocks
   * - slow_passives_fast
     - startup
     - 0.899 V, settles in 1.72 us, excursion 0.107 V, stress 1.831 V
     - met
     - slow_passives_fast_circuit
   * - slow_passives_fast
     - steady
     - ripple 14.0 mV, single pulses, stress 1.842 V; efficiency 65.0 % at 1.8 V
     - met
     - slow_passives_fast_circuit
   * - fast_passives_slow
     - phase
     - dead time 0.53 ns, CKD delay 1.38 ns, duty 0.394 and 0.471, runt 0.55 mV
     - runt met, the rest read
     - fast_passives_slow_blocks
   * - fast_passives_slow
     - comp, offset
     - correct decision, 0.38 ns, kick 3.0 mV; offset sigma 8.51 mV, -20.5 to 11.2 mV
     - read, offset reported
     - fast_passives_slow_blocks
   * - fast_passives_slow
     - divider
     - code 8 at 900.1 mV, steps 7.98 to 8.02 mV, FB follows 98.4 %
     - read
     - fast_passives_slow_blocks
   * - fast_passives_slow
     - ron
     - 1051, 1061, 858, 2872, 3859 ohm um
     - read
     - fast_passives_slow_blocks
   * - fast_passives_slow
     - rout
     - 118.3 ohm at 1.65 V
     - met
     - fast_passives_slow_blocks
   * - fast_passives_slow
     - startup
     - 0.905 V, settles in 0.88 us, excursion 0.121 V, stress 1.926 V
     - met
     - fast_passives_slow_circuit
   * - fast_passives_slow
     - steady
     - ripple 25.1 mV, single pulses, stress 1.926 V; efficiency 64.3 % at 1.8 V
     - met
     - fast_passives_slow_circuit

The cold start at slow_cold_high, the crossing with the largest stress, was read from its
waveform (``startup.dat`` of slow_cold_high_circuit). The precharge takes VOUT to 0.869 V in
0.79 us, pulsing then holds it within 30 mV of its mean from 0.93 us, and from 2 us on about one
cycle in five fires, always as a single pulse, with VOUT between 0.895 and 0.917 V. In skipped
cycles C2 top floats up to 2.00 V, 0.10 V above VIN, and C2 and C3 bottom reach -0.10 V in
phase A. Both are inside the 0.3 V excursion row.

Misses
------

**Stage bench at slow_cold_high.** With FIRE held high, ss, -20 C and VIN at 1.65 V, the stage
bench reads -76.5 ohm: the output settles at 1.028 V, above 0.6 VIN. signoff prints the row as
met, since the figure lies under the 180 ohm maximum. A copy of the run's deck that saves the
drivers' gates and the flying-capacitor nodes, run by hand with ngspice (run folder
``diag/rout_slow_cold``), reads -76.8 ohm and gives the cause. The level shifter of SA2 and SA3 pulls their gates to VOUT in phase B through an
nfet_01v8_lvt whose gate drive is VLIM - VOUT, 0.74 V at the start of the run, against a
threshold raised by its source sitting 0.9 V above the body. When C1 bottom and C2 top rise at
the start of phase B, the gates are kicked to about 2.0 V and come down only to 1.15 V by the
middle of the phase, so SA2 and SA3 conduct in phase B and C2 top, held at VIN by SB3, feeds
VOUT through SA2, C1 bottom and SB2. Each cycle's extra charge lifts VOUT, which takes more
drive from the shifter. After about 30 cycles VOUT passes 0.99 V, the gates stay near 2.2 V for
the whole of phase B, and SA1's bootstrap no longer resets at the end of phase A, because its
reset also has only VLIM - VOUT of drive. SA1 and SB1 then conduct together in phase B and the
input draws about 3 mA. The closed loop keeps VOUT near its threshold, and at 1.9 V (VLIM at
1.76 V) the startup run of this crossing holds SA2's and SA3's gates within 0.23 V of VOUT in
phase B, so the whole-circuit benches regulate. The stage_impedance row is held at slow_hot
only, where the lvt threshold is lower, and the crossing at ss and 85 C reads 121 ohm. The miss
was mended after these runs by a second pull-down of the gates of SA2 and SA3 to C1 bottom
(xa23dn) and a Z-driven finish of the bootstrap's reset (xzreset). The stage bench at
slow_cold_high then reads 119.3 ohm (``signoff sim crossings/pigrail_crossings.toml rout --corner
slow_cold_high``, schematic); the design note "SA2 and SA3 stay on in phase B when the output is
high and cold" gives the runs, and the extracted core's figure at slow stays open in
``signoff/pending``.

Near limits
-----------

The largest stress of any crossing is 1.942 V, 8 mV under the 1.95 V rating, at slow_cold_high
in the startup and steady runs. It is the gate-source voltage of xlimp, the pass device of the
limited supply, when LIM_N dips 43 mV below VSS on the clock edge at which it rises, with VIN
at 1.90 V. The psrr bench adds a 50 mV crest to VIN and was not run at the crossings.

The lowest efficiency is at fast_passives_slow, 64.3 % at 1.8 V against the 62 % row, and
62.9 % at the crossing's own 1.9 V, where no row holds it.

The efficiency stretch row (72 %, extracted, typical) is printed as missed at every crossing,
because ``--corner`` replaces its corner list. It gates nothing and the figure is the
schematic's.
