# The comparator input is called bitstream

The logic's comparator input was planned as bit, which is a keyword in SystemVerilog, so Icarus, Yosys and Verilator reject it as a port name. An escaped name would have followed the design into the flow's netlists and constraints. The port is called bitstream instead.
