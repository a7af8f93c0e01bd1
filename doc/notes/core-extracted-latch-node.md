# The extracted bootstrap latch resets late

On the extracted core the stage bench read 212 ohm at slow_hot with VIN at 1.65 V, against 135 ohm on the schematic (`signoff sim signoff/pigrail_core.toml core_rout --corner slow_hot --at vdd=1.65`, with and without `--schematic`). The waveforms show the boosted gates gsa1 and gsb falling about 1.5 ns late, into the next phase, and rising later and lower (gsa1 2.14 V against 2.32 V). Runs of the same extraction with the parasitic capacitors of chosen nets removed put the cause on the latch node Z of pigrail_boot: with Z's 26 fF of wiring removed the bench read 159 ohm, with every inner node of the cell removed 149 ohm, and with the top plates, boosted gates and bottom plate removed 176 ohm. The reset kicks Z through a 2.5 x 2.5 um MIM of about 12.5 fF, so Z's wiring takes most of the kick, and the set pulls a heavier node as well.

The cells of the layout script now anneal their device order with inner nets weighted four times the ports, pack their tracks 0.35 um apart, and hang the lower row from the channel. Z fell to 22 fF and the bench to 203.5 ohm at slow_hot, but it reads 228.9 ohm at the slow corner (-20 C), where the schematic gives 111.6 ohm. The two-row channel style costs about 0.27 fF per um of wire, and Z has eight pins, so layout alone does not reach 180 ohm.

The remaining fix is in the circuit. With the kick capacitor at 6 x 6 um in the extracted netlist of this layout, the bench reads 163 ohm at slow_hot and 146 ohm at slow. At 5 x 5 um it reads 164 and 189 ohm, at 4 x 4 um 192 ohm at slow_hot, and 7 x 7 um gains nothing over 6 x 6 um. These runs merge the decap's fingers into one instance, which moved the unmodified extraction by 0.1 ohm. On the schematic the 5 x 5 um kick reads 133 ohm at slow_hot. A larger kick must be checked against the stress rows, since it drives Z harder.

The whole-circuit steady bench gave 59.7 % efficiency at tt and 1.8 V on the extraction, against 69.0 % on the schematic without wire loads (`signoff sim signoff/pigrail.toml steady --corner tt`, with and without `--schematic`). The loss is not yet separated from the late reset, which lets SA1 overlap SB1.

The kick is now 6 x 6 um. On the present core, with its limited driver supply and cascoded set devices, the extracted stage bench reads 124.8 ohm at slow_hot and 60.6 ohm at slow with VIN at 1.65 V (`signoff run signoff/pigrail_core.toml`). The larger kick costs efficiency on the schematic: at slow_hot and 1.8 V the steady bench gave 64.6 % with the 2.5 x 2.5 um kick and 63.7 % with 6 x 6 um, and 66.1 % at tt with either.
