# dc_transfer at trtol 2

dc_transfer ran with the sine bench's timestep control (`.options xtrtol=1 klu`), which keeps the DAC edge spread against the clock under 5 ps rms at every corner (doc/notes/dac-edge-truncation-error.md). That spread matters to the sine, where white edge error sets a noise floor. The DC transfer judges one sinc3 word of 192 bits per level, which averages it out: 17 ps rms of white edge error is 0.05% of a period on each edge and under 0.01% FS on the word.

dc_transfer now runs at trtol 2. Both versions ran side by side at ss_cold (schematic blocks, extracted integrator1, one run each with `signoff sim`), where trtol 2 gives its widest edge spread (11 to 17 ps rms).

| Timestep control | Analysis time (s) | Worst DC error (% FS) |
|---|---|---|
| trtol 1, KLU | 627.4 | 0.2899 |
| trtol 2, KLU | 517.6 | 0.3021 |

The same change at tt over the nominal run and 5 mismatch samples gave 0.2319% FS and 0.27 to 0.54% FS (hand run), against 0.24% and 0.25 to 0.52% for trtol 1 in the CI run of the version before. The sine keeps trtol 1.
