# Bias start-up latch woke in the wrong state

The first start-up for the bias used a latch. A mirror copy of the PMOS gate pulled a sense node up, a weak NMOS driven by the latch output pulled it down, and a NOR of the sense node and pd drove the start-up device. The latch was meant to draw no current once the reference was up.

On a 100 us supply ramp at ss, -40 C and 1.62 V (a scratch ramp deck run by hand on the schematic, nominal resistors), the reference ended at a few pA. The sense node had floated to about 1.0 V while the supply was still below the thresholds, so the NOR output stayed low and the latch held the start-up off for good. The state of a latch is undefined during a slow ramp, and nothing re-armed it afterwards.

The start-up was redesigned without memory. It now senses the zero-current state continuously (see bias-startup-pmos-threshold.md), so it fires again whenever the reference is at zero.
