# The second transconductor's fault stopped latching

With the 300 uA OTA in the first integrator, OTA1's output resistance fell to roughly 25 kOhm by hand estimate (sense resistors against the pair's gds), and the DC conductance of the second summing node, G2(0) = 1/Rdac2 + 1/(R2 + ro1), rose to about 16 uS with R2 = 62.5 kOhm and Rdac2 = 208 kOhm. The planted fault that sizes gmc2 like gmc1 then gave x2 near 1.0, and int2_gain at tt still found a stable balance with 11 nS of net conductance (schematic, nominal sample). A fault that depends on the last percent is no test.

R2 and Rdac2 were doubled to 125 kOhm and 417 kOhm, with C2 halved to 0.5 pF so that T2 and c stay at 62.5 ns and 0.30. G2(0) is now about 9 uS, and gmc2 is one unit against three in gmc1. The fault gives x2 near 1.8 and latches at tt, ss_cold and ff_hot.
