# Output common mode kicks when the bitstream repeats a bit

The wake bench at tt (schematic) never saw the first integrator's output common mode settle to 1%, even averaged over each clock period. Every few tens of cycles it stepped by about -6 mV and then +12 mV for two periods and recovered within about 0.3 us, at zero input and at +0.75 FS alike.

A probe run at +0.75 FS showed the cause. When the bitstream holds a 0 for two cycles among ones, the first summing nodes swing by about 28 mV differential on average, with faster peaks at the DAC edges, and their common mode drops by 42 mV at once. The transconductor's common-mode amplifier senses p and n on separate devices in weak inversion, and the sum of their currents rises with the differential swing (as cosh of the swing over n Ut), so the amplifier sees a common-mode rise that is not there and turns the loads down. The drop couples through C1 into the OTA's output common mode.

The sense devices cannot move into strong inversion, where the error would fall by an order of magnitude, because at ss_cold the summing nodes sit at 0.81 V and the sense pair's tail would lose its headroom. The wake row stays open until the sense is made insensitive to the differential swing, for example by averaging p and n through resistors large against 1/G or by filtering the sense gates.
