# vcm sat below vdda/2

The vcm divider is switched at both ends so that vcm is released in power-down. With a 2 um PMOS switch at the top and a 1 um NMOS switch at the bottom, the bias bench gave vcm = 0.8986 V at tt, 1.4 mV below vdda/2 (schematic). The top switch had the higher on-resistance, and 3 uA through the difference shifted the tap.

The PMOS switch is now 4 um wide. The bias bench gives 0.89997 V at tt, 0.80971 V at ss_cold and 0.99026 V at ff_hot (schematic), within 0.04% of vdda/2 at every corner.
