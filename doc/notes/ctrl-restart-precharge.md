# EN low and an output collapse left the precharge behind

pigrail_ctrl cleared its run flag only on reset. While EN was low the load emptied VOUT but the flying capacitors kept their charge, and when EN returned the stage pulsed at once from the empty output, as in a cold start without the precharge. The design review measured 2.41 V on the bootstrapped gates and 0.57 V beyond a rail at fast after 3.3 us of EN low (finding R9). An overload that held VOUT well below the set point did the same on every cycle.

EN low now clears the run flag at the next CKD edge, so the precharge at the lowest tap runs again when EN returns. A run of 8 fired cycles in a row also clears it, and the precharge device then carries the collapsed output until the comparator reads VOUT above 0.836 V. The count exceeds every burst that the startup, restart and collapse benches show (at most 5 cycles, in the ramp after the precharge at slow_hot) and it costs only a cycle or two with the precharge on if a long burst ends above the lowest tap.

In the restart bench EN is low for 150 ns with a resistive dump, so VOUT is below 2 mV when EN returns at every corner and at both temperature ends. No pulse fires until the precharge has lifted VOUT to at least 0.845 V, the worst stress while EN is low and during the precharge is VIN (1.70 to 1.90 V, xpre and the SA2 gate), and the output regulates again at 0.883 to 0.908 V (restart bench, schematic). At the slow corner and -20 C the precharge ends 1.5 us after EN returns, so that mean still holds the end of the ramp.
