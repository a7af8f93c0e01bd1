# Trim readings at 0.2 mA taken before the rail settled

In the first sign-off run, tt mismatch sample 2 read +4.2 mV at code 8, chose code 7 and confirmed at -5.8 mV, a step of 10 mV for one code of 8 mV. Every reading starts from the near-regulated initial state, whose flying-capacitor charge is that of 0.5 mA. At 0.2 mA the stage settles over about six burst periods of 160 ns. A 5 us run at code 8 and 0.2 mA (tt, one mismatch draw, schematic) gave per-period means of -1.9, +4.3, +8.1, +10.5, +12.6 and +13.8 mV and then crept by 0.1 mV a period. The bench waited 0.5 us and accepted a window whose halves agreed within 2 mV, so its 0.2 mA readings ended near 1.1 us, a few millivolts to about 10 mV below the settled level, and by amounts that differed from code to code.

The 0.2 mA reading now waits 1.4 us and needs at least 0.5 us of whole burst periods whose halves agree within 1 mV, and the 0.5 mA reading waits 0.7 us. With this bench at tt all four samples pass their confirmation (trim bench, `signoff sim signoff/pigrail.toml trim --corner tt --samples 4`, schematic), with trimmed errors of -2.3 to +4.5 mV at 0.05 mA and -7.2 to -2.1 mV at 0.5 mA. The readings cost about 80 s more CPU a sample.
