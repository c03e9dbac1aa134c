# DAC shoot-through

In the first DAC sizing, the NOR that drives each NMOS gate rose faster than the NAND that drives the PMOS gate. On a falling q both output devices conducted together, with 3.4 mA peaks, and the supply current with q toggling every period was 32 uA (a toggling run of the dac cell at tt, schematic).

Each NAND now has a 4 um pull-up on its q input, so the PMOS turns off first, and the NOR pull-ups set the delay of the falling edge. The current with q toggling every period is 25 uA at tt (benches/dac.sp, schematic), and 13.3 uA of it is the resistor load.
