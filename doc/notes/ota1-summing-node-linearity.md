# First OTA too weak for the DAC steps

With timestep breakpoints in place, the sine bench still gave only 59.0 dB at tt (schematic, 2048-point record) with a 100 uA OTA in both integrators. A 5 us run at +0.5 FS showed the first summing nodes swinging from -21 to +84 mV differential around each DAC step.

Each DAC transition moves about 17 uA per side into the first summing node at once. The OTA's lvt pair, at gm/Id near 14, is already compressing at a few tens of millivolts, and the summing-node error that it leaves is integrated through Rin and Rdac. The error therefore enters at the loop's input, where nothing shapes it.

The first integrator now has its own OTA (ota1) with a 300 uA tail, three times the pair width and three times the loads, which halves the excursion and keeps the pair nearer its linear range. The same bench then gave 66.4 dB at tt. The second integrator keeps the 100 uA OTA (ota2), because its errors are shaped by the first integrator. The analog power at tt rises to about 1 mW against the specification's 1.7 mW.
