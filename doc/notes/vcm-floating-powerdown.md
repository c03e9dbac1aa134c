# vcm floated in power-down

Both ends of the vcm divider switch off in power-down, so vcm, which biases every common-mode amplifier and every gmc pair, was left floating. The wake bench found it at 1.09 V after 1 us of power-down, and after a long power-down it rests wherever leakage takes it, which no bench covered.

A long NMOS switch (Xhold_vcm, w = 0.42 um, l = 4 um) now holds vcm at vssa in power-down. The off-current of the divider's top switch flows through it, which at first cost 1.8 uA at ff_hot, until the top switch was lengthened (see the note on the vcm hold's leakage). The wake_vcm bench wakes the modulator with vcm pulled to vssa and then to vdda until pd is released, and prints the settling of vcm itself beside the wake figure.
