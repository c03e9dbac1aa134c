# OTA common-mode loop rang near 30 MHz

The first stability bench run (schematic) found too little phase margin in the OTA's common-mode loop, against the specification's 45 deg: 9.8 deg at tt, 18.3 deg at ss_cold and 14.3 deg at ff_hot for the first OTA, and 7.5, 15.4 and 10.3 deg for the second. A transient run by hand at tt confirmed it. A 1 uA, 20 ns common-mode current pulse into the first summing nodes made the output common mode ring at 29.6 MHz, each cycle keeping about 0.72 of the last.

The loop had 30 to 42 dB of DC gain, and its unity-gain frequency fell between two non-dominant poles. One is the load gate node pg, where 1/gm of xm9 drives the gates of xm4 and xm5. The other is the sense node cms, where about 42 kOhm of sense resistance drives the gate of xm6.

The fix bypasses the sense resistors with a 0.25 pF MIM capacitor from each output to cms, and draws the common-mode pair xm6 and xm7 at W = 8 um, L = 8 um, which lowers its gm and keeps the tail node out of triode at ss_cold. The stability bench then gives 73.9, 86.8 and 76.7 deg for the first OTA and 59.3, 72.1 and 59.8 deg for the second at tt, ss_cold and ff_hot (schematic). A length of 4 um still left 44.5 deg for the second OTA at ff_hot.
