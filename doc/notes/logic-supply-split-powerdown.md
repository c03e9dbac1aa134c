# Power-down switches half on with the logic supply below VDDA

With the logic supply at 1.62 V and VDDA at 1.98 V at ff and 125 C, the powerdown bench read 35 uA against the specification's 5 uA. pd, rst, clk and gcen arrived from kit inverters on the logic supply, so a high pd reached the PMOS power-down switches only 0.36 V below their source, and they stayed partly on.

Every digital input now passes a level shifter (cells/level_shifter.sp) at the edge of tonebit, which has a logic-supply pin vddd for the shifters' input inverters. The shifter is a cross-coupled pair on VDDA with pull-downs driven from the logic swing and a two-inverter buffer, so it draws no current once it has switched.

The first shifter used minimum-length pull-downs and buffers, and leaked 0.39 uA per shifter from VDDA at ff and 125 C, which counts four times in the power-down current. Their length is now 0.18 um, which leaves 0.025 uA per shifter (hand runs of the shifter alone).

With the shifters in place, the powerdown bench still read 6.64 uA at ff_hot and 6.66 uA at ff_hot_split_low_logic (hand runs, schematic). The clock keeps running in power-down, and its shifter and the comparator's clock gate now switched from VDDA. The clock is therefore held low on the logic side while pd_in is high, before it crosses. powerdown then reads 3.89 uA at ff_hot, 3.90 uA at ff_hot_split_low_logic and 2.43 uA at ff_hot_split_high_logic (hand runs, schematic).

In one mismatch sample of int2_gain at ss_cold, a shifter on gcen settled in a false state when the bench switched gcen between two operating points, and the uncompensated gain read -73 dB. The gain benches now take pd and rst through shifters and drive gcen at VDDA level, and that sample reads a working integrator.
