# Trim readings that spent most of their time leaving the initial state

In the clean-clone sign-off run of commit b7acd1b each trim sample cost about 700 s of CPU, and most of every reading went into settling from the near-regulated state of pigrail_ic.spice. The waveforms of a 3 us reading at code 8 and 0.2 mA (tt sample 1, schematic) show three slow parts of that state.

- FB. Reset selects tap 0, so the initial operating point puts FB at tap 0's level, 34 mV above its level at code 8. When the loop takes over, FB has to move against VOUT through the string (about 112 kohm) with some 2 pF on it (the comparator's 1 pF and the 1 pF speed-up capacitor), a time constant of about 0.2 us. The loop regulates FB, so the mean rail rose from -7 to +23 mV over the first microsecond while the mean FB stayed within 1.4 mV. The speed-up capacitor only helps FB follow a step of VOUT, not a change of tap.
- The flying capacitors. Their nodes before a burst converge by only about 0.6 a pulse, so at 0.2 mA (one pulse every 160 ns) a start at the wrong level takes about 1 us. Started from the state of code 8, the reading at code 5 still rose by 0.1 mV a burst period after 1 us and read 1 mV low.
- VLIM. It started at 1.76 V, above this sample's limit of 1.73 V, and falls only by the drivers' charge, about 3 mV a pulse. The mean rail barely follows it (at fast, 85 C and 0.05 mA it held within 0.1 mV while VLIM fell by 30 mV), so it costs no accuracy.

The trim bench now computes each reading's start. FB's initial condition is found from two short runs up to the release of reset, so that FB meets the string's ratio when the code's tap takes over. The ratio is the design's for the first reading and the previous reading's measured FB over VOUT moved by the ratio of the two taps, which the string below tap 0 gives exactly. The flying-capacitor nodes and VLIM start from the previous reading's state before its last burst, the capacitor nodes moved by their measured share of the change in level, and VLIM starts below any limit where the input changes. VOUT starts a margin above the expected level, because a comparator that reads below at the first clock edge after reset keeps the precharge on for a cycle. The heavy reading runs before the light one, so that its many bursts set the capacitors at the corner's input and temperature, and the light reading may take its window from its first burst. Settling is counted from the first burst.

With this start, the readings of tt sample 1 and fast sample 3 (trim bench on the header and netlist of that sign-off run, schematic) lie within 0.5 mV of the means of runs of 2.5 to 7 us from the old start, and the trim chooses the same codes. The exception is the heavy reading at fast sample 3, 1.0 mV below such a run, against 1.7 mV below for the bench before. There the burst pattern beats over about 1 us by some 2 mV, and a window of 0.3 us takes whichever part of the beat it meets. At tt sample 2 the heavy level was still rising by about 0.2 mV every 0.4 us at the end of a 2.5 us run from the old start (-0.7 mV over its last three burst periods). The sign-off run's bench read -2.2 mV there and the new one reads -0.4 mV (`signoff sim signoff/pigrail.toml trim --corner tt --samples 2`, schematic). The light window at fast still needs two burst periods of about 1 us each.
