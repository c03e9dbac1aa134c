# int2_gain gave no value for a latched second integrator

The planted fault gmc2_like_gmc1 gives integrator2 three gmc units, so that it latches, and int2_gain must then read a negative net output conductance. In the CI run of ad4d162 it read -150 to -284 nS in 28 of its 30 runs, but in two mismatch samples at ss_cold (2 and 5) ngspice's first operating point failed after gmin and source stepping ("Transient op failed, timestep too small"). The later transfer-function runs found their own operating points and printed g_net_ns, but the deck's earlier measurements were lost, so signoff counted those runs as giving no value and the fault as not caught. The fault-free deck converged in every run.

The switches that now open the resonator lines in power-down, and the PMOS beside each integrator short, changed the matrix that the sparse solver pivots, and with the servo's gain of 1e4 around a latched integrator the Newton iterations no longer found the balance point from the sparse solver's start.

int2_gain now solves with KLU, as the whole-modulator decks do. With the fault applied it reads -149 to -199 nS at ss_cold, -204 to -245 nS at tt and -250 to -284 nS at ff_hot over 10 samples each, with no failed operating point, and the fault-free figures are unchanged to the last digit (113.172, 108.881 and 113.846 nS in the first three samples at tt with both solvers; signoff sim int2_gain, hand runs).

## Again after the gmc reset switch

Once each gmc unit had its reset switch (pg to the common-mode amplifier's diode while rst is high), the same fault gave no value again: in the CI run of e48832f, 3 of the 30 runs failed their first operating point, and at ss_cold sample 4 the hand run stopped after gmin stepping, true gmin stepping and source stepping on a singular matrix at a gmc unit's enable inverter and at the OTA's common-mode sense (signoff sim int2_gain, fault applied). The fault-free deck converged in every run.

Cause: the bench drove rst through the IP's level shifter, whose cross-coupled pair the stepping can carry through a false state, the reason the bench already drives gcen at VDDA level. With rst high for part of a step, the new switches tie each gmc unit's pg to its diode, and the Newton iterations around the latched integrator lost the balance point.

Attempts, each on the decks of ss_cold samples 4 and 6 with signoff's own start-up file:
1. More gmin steps, more source steps, more iterations (itl1) or a lower abstol: sample 4 still failed or ran past its time guard.
2. 1 TOhm from every node to ground (rshunt): sample 4 converged, but over all 30 runs sample 6 at ss_cold ran past its time guard in the transient operating point.
3. A .nodeset on the integrator outputs: ngspice ended with a segmentation fault before the operating point, with either solver.
4. An operating point with integrator2's gmc off first: ngspice's next op starts afresh, so it failed as before.
5. rst driven low at VDDA level by a source, as gcen is: every run converges without stepping.

Kept: attempt 5. With the fault, int2_gain reads -214 to -256 nS at tt, -162 to -212 nS at ss_cold and -260 to -293 nS at ff_hot over 10 samples each; without it, 98.1 to 129.6, 100.1 to 139.3 and 109.6 to 133.6 nS (signoff sim int2_gain, hand runs on the schematic). The samples are new draws, because the shifter's devices no longer take their share of the random sequence, so the fault-free ranges moved by a few nS at each end.

## int1_range at ss_cold

The same change left int1_range without a value at ss_cold: in the CI run of e742dd0, one operating point of its bisection failed after gmin and source stepping with the sparse solver. Driving rst low at VDDA level did not help there (the same failure, hand run with signoff's start-up file). With KLU, as int2_gain solves, the sweep converges and reads 0.520 V at ss_cold, and 0.486 and 0.423 V at tt and ff_hot, the figures of the CI run of 863e207 (signoff sim int1_range, hand run on the schematic with integrator1 extracted). int1_range keeps its rst shifter and solves with KLU.
