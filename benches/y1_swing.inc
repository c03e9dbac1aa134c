* first integrator's largest swing per side from vcm, against its 30 dB range in int1_range
* The swing counts only while the loop converts, because in power-down vcm is held at vssa.
by1p y1p_swing 0 v = (v(pd) < {vdd/2} && v(rst) < {vdd/2}) ? v(xdut.y1p,xdut.vcm) : 0
by1n y1n_swing 0 v = (v(pd) < {vdd/2} && v(rst) < {vdd/2}) ? v(xdut.y1n,xdut.vcm) : 0
.meas tran y1p_high max v(y1p_swing)
.meas tran y1p_low min v(y1p_swing)
.meas tran y1n_high max v(y1n_swing)
.meas tran y1n_low min v(y1n_swing)
.meas tran y1_peak_v param='max(max(y1p_high,-y1p_low),max(y1n_high,-y1n_low))'
