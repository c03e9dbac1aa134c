* AC from 1 Hz to 1 GHz, and integrator1's noise over the band
.csparam ac_full=1
