# The logic's slow corner is cold

The first flow run took sky130_fd_sc_hd__ss_100C_1v60 as its slow Liberty, the usual slow view of the platform. Timed on the same routed block, sky130_fd_sc_hd__ss_n40C_1v60 gave 2.1 ns less setup slack (5.87 ns against 7.94 ns), because at 1.60 V the cells are slower cold than hot.

The flow now repairs and judges the slow corner with ss_n40C_1v60. On the present layout it gives 5.83 ns against 8.00 ns with ss_100C_1v60.
