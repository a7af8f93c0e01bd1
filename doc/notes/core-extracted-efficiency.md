# Efficiency lost to the drawn wiring of the drivers and bootstraps

With the whole circuit on the extracted core, the steady bench at 0.5 mA and 1.8 V reads 61.6 % at tt and 57.7 % at slow_hot, against 66.1 % and 63.7 % on the schematic with its estimated wire loads (`signoff sim signoff/pigrail.toml steady --corner tt,slow_hot` with pigrail_core extracted by Magic, capacitance only, from the layout of commit 4bac63c, its fingers merged).

The loss was split by rerunning the tt deck of that run with parts of the extracted capacitance taken out of the core's netlist (ngspice in batch, same deck and seed):

| core netlist | efficiency at tt |
|---|---|
| extracted, all capacitance | 61.6 % |
| without the flying-capacitor nodes' couplings (9.2 pF, of which 7.8 pF lie across C1 to C3) | 62.0 % |
| without the driver nets' wiring (ga23, ga45, gb134, na1, nb1, pb2, PHA, PHB, 278 fF) | 62.3 % |
| without the bootstrap nets' wiring (ta1, tb, ba1, gsa1, gsb and the latches, 442 fF) | 65.1 % |
| without the driver and bootstrap nets' wiring (720 fF) | 66.1 % |
| no extracted capacitance | 68.5 % |
| schematic, no wire estimates | 69.0 % |

The loss is plain switched charge. The pulse rate is the same in every case (13.8 to 14.1 fired cycles a microsecond), but each fired cycle draws 25.1 pC from VIN on the extraction against 22.3 pC without its capacitance. At about 14 MHz of fired cycles and a swing near VIN, every 100 fF of switched wiring costs some 4.5 uW, or 0.6 % of efficiency. The bootstrap nets are the costliest because they swing above VIN: ta1, tb and ba1 carry about 100 fF each, a third of it to VSS.

A late turn-off of SA1 was suspected first. On the extraction SA1's boosted gate takes about 1 ns longer to fall at the end of phase A, and SB1 turns on 0.5 to 1 ns after PHA falls, which shows as a 13 mA input spike. Delaying SB1's turn-on by lengthening the pull-down of nb1 (0.42 um wide and 1, 2 and 3 um long) removed the spike but gave 62.0 %, 61.9 % and 60.5 %, because the shorter phase B moved less charge a pulse and the loop fired more often (15.9 fired cycles a microsecond at 2 um). That change was not kept.

With xa23dn and xzreset added (the note on the SA2 and SA3 gates at slow and cold), the layout script placed the driver corner afresh, and the same bench reads 60.7 % at tt and 56.9 % at slow_hot. At slow_hot and its own 1.7 V the extracted stage now and then needs two pulses in a row (a burst of 2, where the one-pulse row, which runs at tt and fast, allows several by design). Taking the two new devices out of that extracted netlist again gave 2, and either device alone gave 1, so the burst length there sits on its edge rather than following either device.

The fix is in the layout of the driver and bootstrap corner: shorter gate and bootstrap routes on upper metal, away from VSS straps, and the two bootstrap capacitors' top plates kept off the substrate. It is not made in this version, so the efficiency row stands open in `signoff/pending` with these figures.
