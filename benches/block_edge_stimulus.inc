* 16 periods of +-200 mV alternating, then a ramp of +-100 mV over 40 periods
vdiff diff 0 pwl(0.000n -200.0000m 15.625n -200.0000m 15.725n 200.0000m 46.875n 200.0000m 46.975n -200.0000m 78.125n -200.0000m 78.225n 200.0000m 109.375n 200.0000m 109.475n -200.0000m 140.625n -200.0000m 140.725n 200.0000m 171.875n 200.0000m 171.975n -200.0000m 203.125n -200.0000m 203.225n 200.0000m 234.375n 200.0000m 234.475n -200.0000m 265.625n -200.0000m 265.725n 200.0000m 296.875n 200.0000m 296.975n -200.0000m 328.125n -200.0000m 328.225n 200.0000m 359.375n 200.0000m 359.475n -200.0000m 390.625n -200.0000m 390.725n 200.0000m 421.875n 200.0000m 421.975n -200.0000m 453.125n -200.0000m 453.225n 200.0000m 484.375n 200.0000m 484.475n -200.0000m 515.625n -200.0000m 515.725n -100.0000m 1765.625n 100.0000m)
.control
set edge_stop = "1796.875n"
.endc
