# Wide second-integrator resistors delayed the second DAC path

Raising R2 to 125 kOhm and Rdac2 to 417 kOhm in the 1.41 um res_high_po units dropped the sine bench from 66.4 dB to 56.0 dB at tt (schematic, 2048-point record). The spectrum showed less noise shaping in band.

Twenty 1.41 um units make Rdac2 a distributed RC line with about 0.3 pF of substrate capacitance per side, a time constant near 50 ns, so the second DAC's feedback arrived more than a clock period late. The second integrator's resistors are now 0.35 um wide units of the same material, with about 18 times less capacitance for the same resistance. Their matching only sets c, which the loop tolerates, and gc still follows 1/R because the material is the same. The first integrator keeps 1.41 um units for the Rin/Rdac ratio.
