# Limiter offset at VLIM

The limited driver supply was regulated by a second pigrail_comp that reads VLIM through the 3.91 to 1 divider of pigrail_limit, so its 7.47 mV input offset sigma (row comp_offset_sigma, schematic) became 29 mV at VLIM. A 3 sigma part put VLIM at 1.85 V and 1.989 V across a bootstrap device at the fast corner (review finding R20). Larger input devices alone do not mend it: in a StrongARM the input pair's channel is fully inverted at the end of every evaluation, so nine times the gate area costs about nine times that charge, some 250 fJ a cycle.

The limiter now has a comparator of its own, pigrail_limcomp. It is a double-tail latch whose first stage draws its charge from a 26 fF tank that fills from VIN while CKI is low. The pair slows into weak inversion as the tank empties, so its channel charge stays small while its gate area is 60 um2 a device, fifty times the main comparator's. The pair is pfet_01v8_lvt with its wells on VIN. A 1.0 um2 pfet_01v8 pair needs about 1 V of gate drive at L = 1 to 3 um and gave 17.7 mV of systematic offset, since the tank left it too little headroom. The second stage has low-threshold inputs and outputs that are reset high, with buffers before the latch. A NAND latch on the outputs loaded one side more than the other according to its state, which gave 7.7 mV of hysteresis at fast. The reference gate carries a copy of pigrail_limit's top capacitor, so both gates take the same kick.

Three attempts failed. With a 12 um2 lvt pair, the sigma was 3.9 mV, because the lvt mismatch coefficient is 10.9 mV um against 5.9 for pfet_01v8. Clocked switches in the pair's drains kept the tail from draining, but the switches set the current and their mismatch dominated (up to 24 mV). With the wells on the tail, the gate-to-body capacitance made the tail too heavy for the tank, and there was no decision at tt.

## Runs

Offset bench limoffset (schematic, VLIM ramped through pigrail_limit). The pigrail_comp column comes from a local copy of the same deck with pigrail_comp in place of pigrail_limcomp.

| figure | pigrail_comp | pigrail_limcomp |
|---|---|---|
| input offset sigma, 16 samples, tt | 7.47 mV (offset bench) | 1.90 mV |
| threshold sigma at VLIM, 16 samples, tt | 29 mV (3.91 x 7.47) | 8.62 mV |
| input and VLIM sigma, 4 samples, fast | | 2.65 mV, 12.0 mV |
| nominal threshold at VLIM, tt / fast / slow_hot | | 1.7589 / 1.7596 / 1.7596 V |
| energy a cycle, slow / slow_hot / tt / fast | 77.9 / 92.6 / 99.8 / 127.3 fJ | 52.3 / 65.3 / 85.1 / 121.6 fJ |

At slow and 1.7 V the new comparator flips only at 1.835 V, above VIN. VLIM follows VIN there, so the reading stays low as it should. At slow, 1.8 V and 1.9 V it flips at 1.7596 and 1.7589 V.

Limiter bench at fast: pigrail_phase, the extracted pigrail_core, the limiter and pigrail_limit, with FIRE held high and 0.5 mA of load. The run lasts 1 us and is read from 0.2 us on. Before 0.2 us the initial condition drives SA1 to 2.10 V gate to drain in the first pulse. Each column is one mismatch sample, and the two circuits draw different parts. The pigrail_comp row is a local copy of the same decks.

| limiter | VLIM mean, V | stress, V |
|---|---|---|
| pigrail_limcomp | 1.725, 1.771, 1.759, 1.775 | 1.933, 1.935, 1.933, 1.933 |
| pigrail_comp | 1.801, 1.668, 1.768, 1.807 | 1.924, 1.928, 1.926, 1.923 |

In every run the worst device is the pass device's gate, at VIN plus the undershoot of LIM_N. With the output near 1.09 V, the stress hardly depends on VLIM. The steady bench at fast, with four mismatch samples drawn by a local copy of the configuration, gave 1.919 to 1.924 V (again the pass device's gate), 0.889 to 0.914 V of output and 22.7 to 30.0 mV of ripple with the new limiter.
