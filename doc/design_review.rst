Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below
was shown with a failing case worked through the plan. A second review read the plan and the
specification again (cases S1 to S3). The table gives the fix that the design carries and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Fast corner, 0.5 mA: a decision at edge n fired cycle n+1, so the next evaluation
       could not see the pulse and fired again. Bursts of two or more pulses gave 49 to 59 mV
       of ripple and up to 41 mV of droop.
     - serious
     - The pulse lands in the cycle of its decision. FIRE is captured on CKD, 1.5 ns after the
       comparator's clock, phase A runs from a later copy of CKD to the falling clock edge, and
       phase B ends at the next rising edge. The shortened phase A is in the sizing.
     - steady bench (ripple_mv at every corner, burst_max, row one_pulse_bursts at tt and fast)
   * - R2. Slow corner, 1.7 V, -20 C: PMOS switches with both terminals near 0.9 V and gates at
       0 V give 383 kohm um, so R_out could not reach 180 ohm.
     - serious
     - SA1, SB2 and SB5 are nfet_01v8 with bootstrapped gates that sit about VIN above their
       sources. SA1's capacitor has its bottom plate lifted to VOUT by the boosted gate itself.
       SB2 and SB5 share one capacitor that rides on C3 bottom, since one riding on C1
       bottom charged to only VIN - X.
     - ron bench at the slow corner (sizing input), rout bench (stage_impedance), startup
       bench (row oxide_stress)
   * - R3. The bulk-switched well of a PMOS at VOUT stayed near 1.6 V and raised its threshold.
     - serious, made moot
     - No PMOS remains at VOUT. The body effect of SA2, SA3 and SB4 is measured by the ron bench
       at their real source voltages.
     - ron bench, psrr bench
   * - R4. Slow corner, 0.5 mA, after the 27 C trim: the error budget missed the pulse and load
       terms and reached -16 to -21 mV with two-pulse bursts.
     - serious
     - Same-cycle firing (R1). Every reading of the trim averages whole burst periods.
     - trim bench (error_light_mv, error_heavy_mv, four mismatch samples a corner)
   * - R5. No load and 0.05 mA: a window of a few microseconds averages part of a burst period
       and misreads by up to a whole pulse.
     - minor
     - Every mean is taken from one burst start to a later one. The no-load current is the
       static current of a pulse-free window plus the input charge of one burst times the burst
       rate that the output's decay gives.
     - noload bench, measurement tests with sawtooth bursts of unequal periods
   * - R6. Slow corner, 0.5 mA: bursts of three pulses put the mean 3.5 mV under the threshold
       while single pulses at the trim point put it 9 mV over, a worst sum of 16.2 mV.
     - serious
     - Output decap raised from 0.3 to 0.6 nF. The model carries both burst regimes (not built
       yet, listed as pending).
     - trim bench at the slow corner
   * - R7. The psrr bench (4.2 us) and a trim sample (four readings) exceed a 3 us run.
     - minor
     - The CPU time per simulated microsecond and the cost of the whole sign-off run are
       recorded in the README.
     - README, cost section
   * - R8. Equal 2 kohm tap segments give steps from 7.0 to 9.0 mV, always leaving a positive
       error after the linear trim.
     - minor
     - The 15 tap segments are tapered from 2297 to 1789 ohm so that each code moves the
       threshold by 8 mV.
     - divider bench (vth_c0 to vth_c15, step_min_mv, step_max_mv), divider tests
   * - S1. Fast corner, 1.9 V, cold start: the first phase A stacks C1 (charged to about VIN)
       on the rest, pulls C1 bottom below VSS and puts about 2.6 V on SA2.
     - serious
     - After reset pigrail_ctrl holds pulses off and turns on a length-limited PMOS from VIN
       to VOUT (2 mA at tt) with the divider at its lowest tap, until the comparator reads VOUT
       above 0.836 V. Pulsing then starts at the trimmed code. This adds PRE_N to the core and
       the control logic.
     - startup bench from VOUT and every capacitor at 0 V (rows oxide_stress and
       rail_excursion)
   * - S2. Cycle 1 fires and cycle 2 skips: a phase A formed from FIRE and the clock would run
       for about 2 ns at the start of cycle 2, before FIRE falls.
     - serious
     - Phase A starts from CKD delayed past FIRE's slowest clock-to-output time, gated by FIRE,
       and ends at the falling clock edge.
     - phase bench (row skipped_cycle_runt on runt_v; fire_to_pha_ns)
   * - S3. The trim's confirming reading had no pass limit of its own, so a reversed step or a
       clipped code could pass at 15 mV.
     - serious
     - A part passes only if the confirming reading lies within half a step plus 1 mV of
       reading uncertainty (5 mV) of the aim.
     - trim tests (reversed step, clipped code, missing reading)
   * - R9. Fast corner, 0.5 mA: EN low for 3.3 us empties VOUT, and the controller pulses at
       once from the empty output when EN returns (2.41 V on the bootstrapped gates).
     - serious
     - EN low, and a run of eight fired cycles, return pigrail_ctrl to its precharge state.
     - restart bench (EN low under a resistive dump until VOUT is empty) and collapse bench
       (a 256 ohm overload), rows restart_* and collapse_*
   * - R10. Every fired pulse: the bootstrap driver's set device and set follower have their
       gates on a VSS to VIN signal while their other terminals ride on the top plate.
     - serious
     - The set device and the follower reach Z and ZB through cascodes held at the driver's
       supply, and every driver and bootstrap runs from a limited supply of about 1.76 V.
       The stress figure covers every MOS of pigrail_core.
     - stress_max_v on the startup, restart, collapse, steady and psrr benches (rows
       stress_startup, restart_stress, collapse_stress, stress_steady, stress_psrr)
   * - R11. SA1's bottom-plate pull-up and pull-down conduct together for 0.4 to 0.7 ns.
     - minor
     - The pull-down is a 1 x 0.5 um device in place of 4 x 0.15 um, which cuts what it draws
       through the pull-up before the driver resets, and still empties the bottom plate within
       phase B.
     - losses bench (pigrail_core's power beyond its ideal loss)
   * - R12. Cold start at ff, 1.9 V, -20 C put 1.964 V on a switch gate.
     - serious
     - As R10.
     - rows stress_startup and rail_excursion at every corner at its own temperature, with
       _typical_ends (tt at -20 and 85 C) and _fast_cold (fast at -20 C), so that each condition
       runs once
   * - R13. ss, 85 C: 217 ohm, 61.6 % efficiency and 5.33 mV at 1 MHz.
     - serious
     - The stage is sized at slow_hot for 133 ohm in the root sum, with SA4 and SA5 at twice
       the balance, which the stage bench reads as 116 ohm at 1.65 V. The output decap is
       1.2 nF. Efficiency at slow_hot and 1.8 V is 63.7 % and the 1 MHz output 1.17 mV
       (schematic).
     - every row at slow_hot, row stage_impedance, losses bench
   * - R14. tt sample 2: one code moved the 0.2 mA reading by 10 mV and the confirmation failed.
     - serious
     - The tester's readings were taken before the rail settled from the initial state, whose
       flying-capacitor charge is that of 0.5 mA (16 mV of rise over 1.2 us at 0.2 mA). The
       reading now waits 1.4 us and accepts 1 mV between the halves of its window.
     - row trim_pass at every sample and corner
   * - R15. Decap under the array raises the bottom plates' parasitic to 1.6 % of C_tot.
     - serious
     - The layout script places the decap beside the array, never under it.
     - layout/pigrail_core.py; every whole-circuit bench runs on the extracted core. Its
       efficiency there (60.7 % at tt, 56.9 % at slow_hot) misses the row, from the drawn wiring
       of the drivers and bootstraps (open, with its note)
   * - R16. A bootstrap charged to VIN reaches 1.95 V at the psrr bench's crest.
     - serious
     - Each bootstrap charges from the limited supply. At the fast corner's crest VIN itself
       reaches 1.951 V, so a PMOS gate pulled to VSS still sees it (row open).
     - row stress_psrr
   * - R17. A 150 ohm root-sum target measures about 163 ohm.
     - minor
     - The target is the stage bench's own figure. A root-sum aim of 137 ohm read 154 ohm and
       133 ohm read 149 ohm at the balance. The extracted core alone reads 124.8 ohm.
     - rout bench at slow_hot with VIN at 1.65 V (rows stage_impedance and
       stage_impedance_target), core_rout on the extraction (row core_impedance)
   * - R18. An ideal sink drives VOUT below VSS once the precharge alone carries it.
     - minor
     - The 0.5 mA load is an nfet_01v8 mirror that falls off as a resistor below about 0.2 V,
       and the dump and overload are res_high_po.
     - restart and collapse benches
   * - R19. ff, 1.9 V, 85 C: a long idle leaks C1 up to VIN; the next precharge put 2.216 V on
       SA1 and the first pulse 0.315 V of rail excursion.
     - serious
     - pigrail_ctrl brings out RUN; while it is low an inverter on VLIM turns on long-channel
       hold devices across C1 to C3 (cascoded on C1 and C2) and from C2 and C3 bottom to VSS,
       so the capacitors are empty when the precharge ends. The idle bench then reads 1.925 V
       and 0.094 V at fast (extracted core, the note A long idle charged C1 to VIN).
     - idle bench from the idle operating point that leakage leaves (idle_op bench), rows
       idle_stress and idle_excursion at tt and fast, _cold at fast and -20 C
   * - R20. fast, a limiter comparator 3 sigma off: VLIM = 3.91 x (0.45 V + offset) put 1.989 V
       across a device of pigrail_boot.
     - serious
     - The limiter has a comparator of its own, pigrail_limcomp, with an lvt input pair of
       24 x 2.5 um: 1.90 mV of input sigma, 8.62 mV at VLIM at tt, against 29 (16 samples,
       the note Limiter offset at VLIM).
     - limoffset bench (rows limiter_offset_sigma and limiter_threshold_sigma), limiter bench
       with four mismatch samples at the fast corner (row limiter_stress)
   * - R21. VLIM's start-up was never simulated.
     - minor
     - Power-up benches at a 2 us and a 40 ns ramp from 0 V. The 40 ns ramp at fast and 85 C
       read 2.17 V and 0.276 V before the hold of R19, which works through the reset and
       halves C1's charge against SB1's conduction while VLIM rises; with it 1.928 to 1.929 V
       and 0.081 to 0.098 V (the note A 40 ns power-up ramp lifted C1 top above VIN).
     - rows powerup_slow_* and powerup_fast_* at fast, -20 and 85 C
   * - R22. The layout script places and routes by search; 720 fF of drawn driver and bootstrap
       wiring costs 4.5 points of efficiency at tt.
     - serious
     - Open: the hand floorplan of the core is the next piece of work.
     - efficiency rows on the extracted core (in the open items)
   * - R23. CI took 432 CPU-minutes on a clean clone.
     - serious
     - Each startup condition runs once (7 runs, not 12), and every run uses the KLU solver,
       which gives the same timepoints and figures at about 0.7 of the CPU. Looser time-step
       control, device bypass and Gear integration were tried and moved the efficiency by 0.4
       to 2.2 points, or ran slower, and were not taken (the note Simulator settings and the
       cost of CI). The aim is not reached.
     - the README's cost table, from a clean-clone run under /usr/bin/time (in the open items)
   * - R24. tt, no load: 44 uW from VIN, 34 uW of it in pigrail_phase, paid every clock cycle.
     - minor
     - pigrail_phase makes its delays with res_high_po lines into C-elements, and the limiter's
       comparator spends less a cycle (the note Clock-rate power of pigrail_phase).
     - noload bench (row static_power), losses bench split into static power and energy per
       fired cycle for each block
   * - R25. slow_hot, a sample beyond CI's four: two codes moved the 0.2 mA reading by 14.97 mV
       and the confirmation landed 5.02 mV low.
     - minor
     - The code is computed on the step that a code makes in the mean rail at 0.2 mA, 7.5 mV,
       not on the divider's 8 mV; window and procedure unchanged (the note The trim's step at
       0.2 mA).
     - trim tests (the R25 case), row trim_pass at every sample and corner, and a run of eight
       samples at slow_hot
   * - R26. ss, 1.7 V, -20 C, extracted core: CLK restarted as RST_N rose. VLIM was 0 V,
       the hold unpowered, and SA1 read 2.15 V.
     - serious
     - CLK runs whenever VIN is present (Ports table).
     - no bench, one run outside CI
