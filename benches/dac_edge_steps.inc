* DAC-edge timestep breakpoints for the whole-modulator benches
* Sets timestep breakpoints every 50 ps from 1.5 to 3.3 ns after each clock edge, where the DAC switches
* at every corner, for a clock that starts high-going at t = 0 with a 31.25 ns period. Left to the timestep
* control alone, the DAC edges land up to 0.1 ns off at random, which adds white noise in band: the sine
* bench's SNDR falls by more than 20 dB and single sinc3 words in dc_transfer scatter by 1 to 2% FS
* (doc/notes/sine-dac-edge-timestep.md, doc/notes/dc-transfer-dac-edge-timestep.md).
vstep1 step1 0 pulse(0 1 1.5n 50p 50p 50p 31.25n)
rstep1 step1 0 1k
vstep2 step2 0 pulse(0 1 1.7n 50p 50p 50p 31.25n)
rstep2 step2 0 1k
vstep3 step3 0 pulse(0 1 1.9n 50p 50p 50p 31.25n)
rstep3 step3 0 1k
vstep4 step4 0 pulse(0 1 2.1n 50p 50p 50p 31.25n)
rstep4 step4 0 1k
vstep5 step5 0 pulse(0 1 2.3n 50p 50p 50p 31.25n)
rstep5 step5 0 1k
vstep6 step6 0 pulse(0 1 2.5n 50p 50p 50p 31.25n)
rstep6 step6 0 1k
vstep7 step7 0 pulse(0 1 2.7n 50p 50p 50p 31.25n)
rstep7 step7 0 1k
vstep8 step8 0 pulse(0 1 2.9n 50p 50p 50p 31.25n)
rstep8 step8 0 1k
vstep9 step9 0 pulse(0 1 3.1n 50p 50p 50p 31.25n)
rstep9 step9 0 1k

