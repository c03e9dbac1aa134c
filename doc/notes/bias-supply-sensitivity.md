# Bias current follows the supply

The reference current rises with vdda by about 6% over the supply range. The startup bench at ss_cold gives 1.69 uA at 1.62 V and 1.79 uA at 1.98 V (schematic, run with --at vdd=1.98).

The drain of the wide device sits one PMOS gate-source voltage below vdda, so its drain voltage moves one for one with the supply, while the diode side stays fixed. The wide device runs in weak inversion at 0.15 uA per unit, where drain-induced barrier lowering shifts its current and so the effective K. Doubling the width and length of the PMOS units barely changed the rise (4.6% against 4.7% from 1.62 to 1.98 V, hand run at tt with nominal resistors), so the mirror is not the cause.

A cascode on the wide device would fix it, but the mirror gate is only 0.31 V above vssa at ss_cold and leaves no headroom. The first cut keeps the simple core. You should count this drift in the gmc ratio budget, since the transconductors take their current from ib1 and ib2.
