# d_cosim outputs start at 0

The first logic check drove pd and rst through two kit inverters each. At the operating point pd and rst were 0, so the IP would have started awake, and pd rose only after the logic had run for its first time step. The cause is that d_cosim holds its outputs at 0 until Icarus reports a change. The fix inverts pd and rst in the bench wrapper and drives each pin through a single inverter, so the starting 0 means power-down. An unknown output also maps to power-down, through the bridges' out_undef.
