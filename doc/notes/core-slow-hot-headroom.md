# The first stage dropped out at the slow process when hot

The first stage was sized at ss, 1.7 V and -20 C for 180 ohm. Its switches lose mobility faster than threshold as they heat, so at ss, 1.7 V and 85 C the stage bench read 217 ohm. At that corner with 1.8 V the steady bench gave 61.6 % efficiency with bursts of two pulses, and the supply-rejection bench, whose 50 mV sine takes the input to 1.65 V, gave 5.33 mV at 1 MHz because the stage could not carry 0.5 mA at each trough, where (0.6 x 1.65 - 0.9) / 0.5 mA = 180 ohm is the most it may have.

The sizing now runs its switch and phase benches at slow_hot and aims the root-sum impedance at 133 ohm at 1.7 V, which the stage bench reads as 149 ohm at slow_hot with the input at 1.65 V (`signoff sim signoff/pigrail.toml rout --corner slow_hot --at vdd=1.65`, schematic). A first aim of 137 ohm read 154 ohm. The flying capacitors grew to 44, 22 and 22 units, the switches by about 1.8 times, and the output decap to 1.2 nF so that the larger pulses keep the ripple and the light-load shift of the mean. On the schematic at slow_hot the supply-rejection figure fell to 1.02 mV and the efficiency at 1.8 V rose to 63.8 % (steady and psrr benches, `signoff sim` at slow_hot).
