# Pulses into a collapsing output put C2 and C3 bottoms below VSS

In phase A the output current flows from VSS through SA4 and SA5, up through C2 and C3 in parallel, SA2 and SA3, C1 and SA1 into VOUT. C2 bottom and C3 bottom are the sources of SA4 and SA5 and sit below VSS by the drop across them. SA1's bootstrapped gate rises last, so the loop current peaks once SA1 is on and the drop across SA4 and SA5 approaches their share of the loop resistance times the loop voltage, about a third of V_C1 + V_C2 - VOUT. In regulation at fast this is some 0.2 V. When an overload holds VOUT low, phase B charges C1 to nearly VIN - VOUT, so the loop voltage grows by about twice the sag and C2 bottom goes further below VSS on every pulse that is fired into the sagging output.

With the run ended after 16 fired cycles, the collapse bench at tt read 0.228 V, rising from 0.155 V on the first pulse to 0.228 V on the sixteenth (schematic); the open items also record 0.313 V at tt and 0.355 V at fast (limit 0.3 V) from a version run outside this one. The run now ends after 8 fired cycles, which is still longer than any burst that the startup, restart and collapse benches show in regulation, so the output sags less before the precharge device takes over. The excursion then rises from 0.20 V on the first pulse to 0.27 V on the eighth at fast and from 0.16 V to 0.22 V at tt (collapse bench, schematic).

Most of the figure is the drop that every fired pulse gives in regulation, 0.20 to 0.24 V at fast, so the remaining margin lies in the core. A lower resistance of SA4 and SA5 against SA1, SA2 and SA3 reduces the share of the loop voltage that appears below VSS.
