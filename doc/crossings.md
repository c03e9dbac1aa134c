# Crossings

The three locked corners (tt, ss_cold, ff_hot) pair slow process with cold and low supply, and fast process with hot and high supply. The table below gives each block's shortest bench at the other crossings that the specification's ranges allow: ss and ff at 1.62 V and 1.98 V and at -40 C and 125 C with their own passives, and with the passives against the transistors (ss with res and cap low, ff with res and cap high). Every figure comes from the schematic at nominal values (no mismatch), from one run of this version.

The corners are in signoff/crossings.toml, and the supply is set on the command line. You run a crossing as follows:

```
signoff sim signoff/crossings.toml int1_gain int2_gain stability startup powerdown bias --at vdd=1.62,1.98 --at vddd=1.98
```

Give vddd with vdd, because the decks that drive pd through kit inverters take the logic supply from vddd, and the corner's own vddd is 1.62 V. With vddd at 1.62 V and vdda at 1.98 V the power-down switches are only partly off, and powerdown reads 35 uA at ff, 125 C. The 1.62 V figures below come from `--at vdd=1.62`, the 1.98 V figures of powerdown, bias and startup from `--at vdd=1.98 --at vddd=1.98`, and the others from `--at vdd=1.98`.

## Integrators

Output CM is the first integrator's output common mode at balance, against vcm = vdd/2 (0.81 V or 0.99 V). ctail is the Vds of ota1's common-mode amplifier tail. The limits are the specification's: boost at least 10 dB, g_net above 0, integrator phase margin at least 60 deg and common-mode margins at least 45 deg.

| Crossing | Supply (V) | int1 boost (dB) | int1 g_net (nS) | int1 output CM (V) | ota1 ctail (V) | int2 g_net (nS) | int2 output CM (V) | Worst PM int1, int2 (deg) | int1_cm, gmc1_cm PM (deg) | int2_cm, gmc2_cm PM (deg) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, rc high | 1.62 | 13.2 | 69 | 0.808 | 0.158 | 134 | 0.808 | 90.4, 91.3 | 65.7, 65.4 | 58.1, 77.4 | pass |
| ss, -40 C, rc high | 1.98 | 15.9 | 48 | 0.990 | 0.307 | 119 | 0.990 | 90.2, 91.0 | 48.8, 63.5 | 44.2, 76.2 | fail, int2_cm 44.2 |
| ss, 125 C, rc high | 1.62 | 14.5 | 55 | 0.810 | 0.175 | 120 | 0.809 | 90.5, 91.4 | 73.7, 64.3 | 64.5, 77.1 | pass |
| ss, 125 C, rc high | 1.98 | 16.2 | 43 | 0.994 | 0.321 | 110 | 0.994 | 90.4, 91.2 | 52.8, 63.3 | 47.8, 76.6 | pass |
| ff, -40 C, rc low | 1.62 | 14.1 | 81 | 0.808 | 0.171 | 156 | 0.808 | 89.9, 90.8 | 63.1, 68.8 | 53.4, 78.5 | pass |
| ff, -40 C, rc low | 1.98 | 16.9 | 56 | 0.990 | 0.320 | 137 | 0.990 | 89.8, 90.6 | 50.3, 67.0 | 43.6, 77.4 | fail, int2_cm 43.6 |
| ff, 125 C, rc low | 1.62 | 14.0 | 81 | 0.810 | 0.176 | 154 | 0.807 | 90.2, 91.1 | 72.6, 68.3 | 61.2, 78.8 | pass |
| ff, 125 C, rc low | 1.98 | 15.5 | 64 | 0.994 | 0.322 | 139 | 0.994 | 90.0, 90.9 | 55.4, 67.3 | 47.8, 78.6 | pass |
| ss, -40 C, rc low | 1.62 | 12.2 | 105 | 0.807 | 0.133 | 185 | 0.806 | 90.0, 90.9 | 72.0, 69.3 | 60.2, 80.0 | pass |
| ss, -40 C, rc low | 1.98 | 14.3 | 78 | 0.989 | 0.281 | 166 | 0.989 | 89.8, 90.7 | 51.1, 67.9 | 45.1, 79.2 | pass, 0.1 deg of margin |
| ss, 125 C, rc low | 1.62 | 12.8 | 96 | 0.801 | 0.131 | 178 | 0.789 | 90.2, 91.1 | 83.7, 67.5 | 76.2, 78.7 | pass |
| ss, 125 C, rc low | 1.98 | 14.0 | 78 | 0.992 | 0.274 | 162 | 0.992 | 90.0, 90.9 | 58.7, 67.3 | 51.1, 79.1 | pass |
| ff, -40 C, rc high | 1.62 | 15.5 | 52 | 0.809 | 0.195 | 112 | 0.809 | 90.4, 91.2 | 57.6, 65.0 | 51.1, 75.9 | pass |
| ff, -40 C, rc high | 1.98 | 19.4 | 31 | 0.990 | 0.344 | 97 | 0.990 | 90.2, 91.0 | 48.6, 62.7 | 43.1, 74.5 | fail, int2_cm 43.1 |
| ff, 125 C, rc high | 1.62 | 15.7 | 47 | 0.813 | 0.218 | 104 | 0.812 | 90.5, 91.3 | 63.3, 65.2 | 55.9, 77.2 | pass |
| ff, 125 C, rc high | 1.98 | 17.8 | 35 | 0.995 | 0.366 | 94 | 0.995 | 90.4, 91.2 | 51.3, 63.8 | 45.7, 76.5 | pass |

Three crossings at 1.98 V and -40 C miss the second OTA's common-mode margin (int2_cm_phase_margin, at least 45 deg) by up to 1.9 deg. The version before the common-mode amplifier fix gave 50.3, 45.5 and 48.4 deg there, so the wider amplifier pair costs this margin. They are open.

## Bias, start-up and power-down

| Crossing | Supply (V) | startup iref (uA) | bias iref (uA) | bias vcm (V) | bias settle (us) | powerdown idd (uA) | powerdown input (uA) | Result |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, rc high | 1.62 | 1.69 | 1.69 | 0.8097 | 0.76 | 0.012 | 0.0003 | pass |
| ss, -40 C, rc high | 1.98 | 1.79 | 1.79 | 0.9898 | 0.51 | 0.004 | 0.0006 | pass |
| ss, 125 C, rc high | 1.62 | 2.36 | 2.36 | 0.8102 | 0.42 | 0.082 | 0.013 | pass |
| ss, 125 C, rc high | 1.98 | 2.45 | 2.45 | 0.9902 | 0.44 | 0.091 | 0.014 | pass |
| ff, -40 C, rc low | 1.62 | 2.38 | 2.38 | 0.8096 | 0.55 | 0.008 | 0.0004 | pass |
| ff, -40 C, rc low | 1.98 | 2.52 | 2.52 | 0.9897 | 0.41 | 0.0003 | 0.0006 | pass |
| ff, 125 C, rc low | 1.62 | 3.31 | 3.31 | 0.8102 | 0.24 | 1.33 | 0.54 | pass |
| ff, 125 C, rc low | 1.98 | 3.43 | 3.43 | 0.9902 | 0.36 | 1.97 | 0.56 | pass |
| ss, -40 C, rc low | 1.62 | 2.45 | 2.45 | 0.8096 | 0.65 | 0.012 | 0.0003 | pass |
| ss, -40 C, rc low | 1.98 | 2.60 | 2.60 | 0.9897 | 0.43 | 0.004 | 0.0006 | pass |
| ss, 125 C, rc low | 1.62 | 3.51 | 3.51 | 0.8103 | 0.15 | 0.082 | 0.013 | pass |
| ss, 125 C, rc low | 1.98 | 3.64 | 3.64 | 0.9903 | 0.33 | 0.091 | 0.014 | pass |
| ff, -40 C, rc high | 1.62 | 1.65 | 1.65 | 0.8097 | 0.64 | 0.008 | 0.0004 | pass |
| ff, -40 C, rc high | 1.98 | 1.75 | 1.75 | 0.9898 | 0.48 | 0.0003 | 0.0006 | pass |
| ff, 125 C, rc high | 1.62 | 2.24 | 2.24 | 0.8101 | 0.43 | 1.33 | 0.53 | pass |
| ff, 125 C, rc high | 1.98 | 2.33 | 2.33 | 0.9902 | 0.45 | 1.96 | 0.56 | pass |

The limits are the specification's: startup at least 1 uA and powerdown at most 5 uA. The bias bench has no row, and its settle column is the reference current's settling after pd release.
