* The kit's own ngspice settings (its spinit), as in every sign-off run, for decks run by hand in this
* folder: HSPICE compatibility mode, which the kit's models are written for, and one thread per run.
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
