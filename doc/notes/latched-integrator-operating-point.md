# A latched integrator passed the first gain bench

With the second transconductor sized like the first, int2_gain at ff_hot printed a net output conductance of +3590 nS and a boost of -13 dB, and raised no complaint (hand run of the bench at nominal values). The DC sweep had crossed balance in a jump, and the operating point taken at the crossing sat on a railed branch, where the small-signal conductance is positive.

The gain benches now check that the output really rests at balance after the search. If it rests more than 50 mV away, the integrator has no stable balance point and the bench stops with an error that says it latches. A net conductance that is not positive prints no boost, so gain_boost can never pass for a latched integrator.
