# vcm wandered by 0.1 V at each wake-up

The vcm divider had four 150 kOhm segments, so vcm had a source resistance of 150 kOhm, and it carries the gates of both OTAs' common-mode amplifiers (192 um2 each) and of every transconductor's common-mode pair. A probed copy of the wake bench at ss_cold (run by hand, schematic) showed vcm drifting to 1.09 V in a 1 us power-down, where the divider is released, and pulled to 0.71 V by gate coupling 1 us after the release, with a time constant of about 0.4 us.

The segments are now 37.5 kOhm (12 uA in the divider, 22 uW at tt), and the end switches are four times wider, so that their on-resistances still match. The bias bench gives vcm = 0.89993 V at tt, 0.80968 V at ss_cold and 0.99023 V at ff_hot (schematic, one run at each corner), within 0.04% of vdda/2.
