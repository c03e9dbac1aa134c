# Second OTA's common-mode loop lost its margin at 1.98 V

The stability bench at the sixteen crossings (hand runs, integrator1 extracted) found the second OTA's common-mode loop under the specification's 45 deg at seven of the eight crossings at 1.98 V. The worst was 38.1 deg at ff, -40 C with res and cap high, where the loop crossed unity at 19.5 MHz.

The whole load of each side hung on the load gate pg. Its pole, 1/gm of the diode xm9 against the gates of both loads, sat near 12 MHz, below the crossover. The higher supply raises the tail current by about 10% and the loop gain by about 2 dB, which moved the crossover from 15.5 to 19.5 MHz onto the steep part of the phase.

Only half of each load (xm4, xm5) is now steered from pg. The other half (xm17, xm18) is held by a fixed mirror from the bias (xm19, xm20, five bias units, 6 uA), so the loop gain halves and the pole on pg doubles. The stability bench then gives 66.3 to 84.4 deg for the second OTA's common-mode loop at all sixteen crossings, and 66.7 deg at ff, -40 C, res and cap high and 1.98 V (hand runs, integrator1 extracted).
