# int2_gain gave no value for a latched second integrator

The planted fault gmc2_like_gmc1 gives integrator2 three gmc units, so that it latches, and int2_gain must then read a negative net output conductance. In the CI run of ad4d162 it read -150 to -284 nS in 28 of its 30 runs, but in two mismatch samples at ss_cold (2 and 5) ngspice's first operating point failed after gmin and source stepping ("Transient op failed, timestep too small"). The later transfer-function runs found their own operating points and printed g_net_ns, but the deck's earlier measurements were lost, so signoff counted those runs as giving no value and the fault as not caught. The fault-free deck converged in every run.

The switches that now open the resonator lines in power-down, and the PMOS beside each integrator short, changed the matrix that the sparse solver pivots, and with the servo's gain of 1e4 around a latched integrator the Newton iterations no longer found the balance point from the sparse solver's start.

int2_gain now solves with KLU, as the whole-modulator decks do. With the fault applied it reads -149 to -199 nS at ss_cold, -204 to -245 nS at tt and -250 to -284 nS at ff_hot over 10 samples each, with no failed operating point, and the fault-free figures are unchanged to the last digit (113.172, 108.881 and 113.846 nS in the first three samples at tt with both solvers; signoff sim int2_gain, hand runs).
