# An ideal load sink drove VOUT below VSS

The whole-circuit benches load the output with an ideal current sink. Once pigrail_ctrl falls back to its precharge, the precharge device alone carries the output, about 2 mA at tt and 1.2 mA at slow_hot. A 3.5 mA sink then discharged the 2.2 nF at 0.7 to 1.1 V/us, and VOUT passed 0 V within about 1 us until the switches' n+ sources clamped it near -0.5 V. An EN-low time longer than the output's own emptying time at 0.5 mA did the same, so the rail-excursion row would have failed on the bench rather than on the design (review finding R18).

The restart and collapse benches load the output with resistive parts only. The 0.5 mA load is an nfet_01v8 mirror at 1:10 (benches/pigrail_load.spice) that leaves saturation below about 0.2 V and then falls off as a resistor would. The overload is a 256 ohm res_high_po through an nfet_01v8 switch (3.5 mA at 0.9 V), and the dump that empties the output while EN is low is eight 100 ohm res_high_po units in parallel, about 14 ohm with its switch. No node of either bench goes below VSS except through the stage itself.

Note that the kit's res_high_po subcircuits take a mult parameter that does not scale their resistance: a single instance with mult=8 measured about 100 ohm. The dump therefore repeats the instance.
