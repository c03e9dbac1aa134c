# The stability bench ran outside the kit's HSPICE mode

The kit's ngspice set-up (its spinit) selects HSPICE compatibility mode, and every deck that signoff runs gets it. The stability bench writes and runs its own probed deck, and its start-up file set only one thread, so it ran in ngspice's default mode; so did decks run by hand in benches/, including the latch check of the gmc2 fault. In the default mode the same int1_gain deck gave another mismatch draw (g_net 68.0 nS against 44.9 nS for sample 1 at tt) and nominal figures about 1% apart.

The stability bench and benches/.spiceinit now set ngbehavior=hsa and ng_nomodcheck, as the kit does. The stability bench at tt then gave int1_cm 65.3 deg and int2_cm 53.6 deg, against 70.5 and 58.0 deg before; the other margins moved by less than 1 deg.

The same look showed why the gain benches cost up to 10 minutes a sample: in HSPICE mode almost every DC sweep point starts with gmin stepping (891 gmin steps for 1002 sweep points in one int1_gain run), so a point costs about 70 ms. The benches now sweep coarsely and then finely around the crossing, with the same figures to four digits at tt over 10 samples.
