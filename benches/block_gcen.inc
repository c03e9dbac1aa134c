* transconductors on
.param gcen_level={vdd}
