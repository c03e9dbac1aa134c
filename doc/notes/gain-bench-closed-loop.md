# The open-loop balance sweep followed a latched branch

When gc is larger than the conductance G that it cancels, an integrator with its DC path open has three solutions near balance for a given feedback voltage. Two are latched, with the gmc pair fully steered and its gc near zero, and the balanced one between them is unstable. The gain benches used to find the balance point by open-loop DC sweeps of vin or vdac, and such a sweep follows a latched branch, where any conductance read is positive. int2_gain therefore stopped with a "no balance point" error under the planted fault gmc2_like_gmc1 and printed no g_net_ns. A run that prints no value is not a catch, so the fault needed a separate script that read the error message.

The benches now close the integrator's DC path during the search. A voltage-controlled source with a gain of 1e4 takes the output difference and drives the feedback source (vdac), and in int2_gain a second one drives vin to balance the first integrator as well. With the loop closed, the balance point is unique with gmc balanced, and one operating point replaces the coarse and fine sweeps. Every small-signal gain is taken inside the loop and divided by the loop's sensitivity v(fb)/vdac, which gives the open-loop gain at the same operating point. The net output conductance (G - gc)/A then follows from the Norton current of the feedback path as before, with its sign. Before its small-signal runs, int2_gain holds vin at the value found and opens the first servo, because a closed first loop would pin y1 and hide OTA1's output resistance, which is in series with R2.

Under the fault, int2_gain now prints a negative g_net_ns and no boost_db, and int2_net_conductance fails (hand runs, 2 samples, extracted integrator1 and schematic integrator2):

| Corner | g_net_ns (nS) |
|---|---|
| tt | -205.4, -202.6 |
| ss_cold | -163.6, -160.0 |
| ff_hot | -242.0, -238.7 |

On the working design every figure of both benches agrees with the sweep version within 0.01% at tt, ss_cold and ff_hot over 3 samples, and at tt from the schematic, with the offset of integrator1 within 0.001 mV. The offset of integrator2 moved. The sweeps balanced the first integrator with vdac at 0 V, which left y1 0.46 mV off balance once the second integrator was balanced (sample 1 at tt). int2_gain's offset_mv therefore read 10 to 27% low wherever it exceeded 1 mV (-3.88 mV against -5.26 mV now for that sample). Both outputs now rest at balance together. A sample costs 0.6 to 2.5 s of analysis time instead of 9 to 26 s, because a run no longer solves 124 (int1_gain) or 186 (int2_gain) sweep points, most of them with gmin stepping.
