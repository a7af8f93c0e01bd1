# Gates at VIN meet the rating at the supply-rejection crest

At the fast corner the supply-rejection bench takes VIN to 1.95 V, the rating of the 1.8 V devices. A bootstrap charged to VIN, or a gate driven to VIN next to a node a little below VSS, is then over the rating. CMOS edges also overshoot their own supply by 40 to 70 mV for a few tens of picoseconds, so PHA, PHB and the stage's driver nodes reached 1.97 to 2.01 V even with every bootstrap device inside its domain (first runs of the limited supply, fast corner).

pigrail_core now has a limited supply, VLIM, for the bootstrap drivers, every tapered and level-shifted driver, and the output stage of pigrail_phase. A second pigrail_comp compares VLIM through pigrail_limit (a 3.91 to 1 res_high_po divider with a capacitive top) with VREF every cycle, and its latch holds a 10 um PMOS from VIN on for the following cycle when VLIM is low, into 600 pF of MOS decap. VLIM sits at 1.76 to 1.80 V when VIN is higher and follows VIN, less about 40 mV, below it. SB1 and SB3 then see their gates 0.19 V below their sources when off at 1.95 V, well under threshold. The limiter's comparator costs 4.5 to 6 uW.

Two limits of this scheme remain. With VIN present and VLIM at 0 V, the phase-B PMOS switches are on and the floating capacitor network charges towards VIN, so that the first pulse put 2.05 V on SA5 (startup bench, fast and -20 C, with VLIM started from 0). VLIM follows VIN up a power-up ramp, and the startup bench starts it at its own level. At the psrr crest VIN itself is 1.95 V, and a PMOS gate pulled to VSS sees VIN plus the 20 to 25 mV by which its driver's falling edge undershoots VSS, 1.97 V in all (row stress_psrr at the fast corner, still open).
