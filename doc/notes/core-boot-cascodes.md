# Bootstrap set devices outside the floating domain

The set device and the set follower of each bootstrap driver had their gates on SET, a VSS to VIN signal, while their drains and sources were Z and ZB, which ride up to the top plate at about VOUT + VIN. On the shared SB2 and SB5 bootstrap at the fast corner the follower saw 2.51 V gate-source and the set device 2.37 V gate-drain on every fired pulse (steady bench, 1.9 V, schematic), and 2.63 V at the supply-rejection bench's crest.

Each now reaches Z or ZB through an nfet whose gate sits on the driver's supply, as the fast reset already did. While Z or ZB sit at the top plate, the node between the pair stays below the supply less a threshold, so neither device sees more than about 1.4 V. The set pair is 5 um each, lvt, to keep the set as strong as the single 4 um device was. The reset inverter of the fast reset is 1 um, so that the kick capacitor no longer pulls its output below VSS.
