# Extracted netlist order changes from build to build

Two CI runs of the same circuit, on commits a8df427 and b8206d4, which differ only in documents and signoff/pending, read the transistor sine at 62.4, 61.6 and 69.2 dB and at 66.7, 64.3 and 67.6 dB at tt, ss_cold and ff_hot, and dc_transfer at ss_cold at 0.304 and 0.287% FS. Each CI run builds integrator1 afresh on a fresh clone, and Magic writes the extracted capacitors in a different order and with different numbers in every build (the same set of lines, 61 of 1,093 in place). ngspice then orders its matrix differently, its rounding differs, and the chaotic single-bit loop draws a different bitstream. The DC words and the gain, stability, power and wake figures move by far less than their margins, but a 4096-point sine moves by 2 to 4 dB, which at ss_cold is more than its margin to 62 dB.

tonebit.extraction now writes the flat netlist with its device and capacitor lines sorted by their nets and values and numbered in that order, so that every build of one layout writes the same bytes. tests/test_extraction.py builds the layout twice from scratch and compares the two netlists byte for byte.

Sorting did not cover the values themselves. On a layout of integrator1 with the reset switches ahead of the bias diodes, two builds of one layout wrote ibias to sump as 8.38932 fF and 8.38933 fF, and the byte-for-byte test failed in CI. Magic's own extraction of one GDS gave a different file in each of four runs. With address-space randomisation off (`setarch -R`), three runs gave the same file, so the Makefile runs the extraction that way. tonebit.extraction also sums the capacitors of one pair of nets with math.fsum, whose result does not depend on their order.
