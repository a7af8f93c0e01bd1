# C2 and C3 bottom below VSS under SA4 and SA5

With the bootstrap drivers mended, the largest stress in regulation moved to SA4, SA5 and SB4. In phase A the stage's current flows from VSS through SA4 and SA5 into C2 and C3 bottom, so those nodes sit below VSS by the switches' drop. At the balanced width SA4 and SA5 carry a third of the phase-A loop resistance, and at 1.9 V, where the pulse is driven by about 0.6 V of excess, C2 bottom reached -0.21 V at the fast corner (psrr bench, schematic). SA4's gate at VIN and SB4's gate at VIN then saw 2.16 V gate-drain.

SA4 and SA5 are now drawn at twice their balanced width (make sizing, GROUND_SCALE), which halves their share of the drop, and their gates and SB4's come from the limited supply. C2 bottom then stays above -0.12 V and the three devices under 1.89 V at the fast corner (steady and psrr benches, schematic).
