* tonebit logic with its pin drivers

.subckt tonebit_logic clock enable dout pd rst clk valid vddd vss

* Buffer the clock for the IP
xclock1 clock vss vss vddd vddd clock_b sky130_fd_sc_hd__inv_2
xclock2 clock_b vss vss vddd vddd clk sky130_fd_sc_hd__inv_2

* Sense the IP clock, enable and the comparator output
asense [clk enable dout] [logic_clk logic_enable logic_bit] sense
.model sense adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* Run the logic in Icarus
alogic [logic_clk logic_enable logic_bit] [logic_pd_b logic_rst_b logic_valid] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tonebit_dig_cosim.vvp"] delay=100p

* Convert the inverted pd and rst, and drive power-down while they are unknown
adrive [logic_pd_b logic_rst_b] [pd_b rst_b] drive
.model drive dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p
avalid [logic_valid] [valid] flag
.model flag dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=100p t_fall=100p

* Give pd and rst real edges
xpd pd_b vss vss vddd vddd pd sky130_fd_sc_hd__inv_2
xrst rst_b vss vss vddd vddd rst sky130_fd_sc_hd__inv_2

.ends
