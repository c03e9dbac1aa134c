# Merged unit devices hit broken model bins

To cut simulation time, the repeated unit devices of the bias and the integrators' bias diodes were merged into multi-finger devices of the same total width. The stability and gain benches then stopped with BSIM4 parameter errors at tt (Vsat not positive in a pfet_01v8 bin, Pclm not positive in an nfet_01v8_lvt bin), because ngspice picked model bins from the merged widths that the kit does not cover well.

The units are repeated instances again, as drawn, so each device keeps the bin of its unit and its own mismatch draw.
