# The co-simulated logic runs once per ngspice process

The first wake bench ran two transients in its control section, one at zero input and one at +0.75 FS, with alterparam and reset between them. The second transient failed: Icarus reported that the VVP simulation had already run and could not be reused, and d_cosim then saw no ports.

The wake bench now runs one transient with two wake-ups. The input changes while pd is high, and the settling time is judged from each pd release to the end of its own wake-up.
