# Logic: the ref port is a SystemVerilog keyword

The plan names the logic's clock port `ref`, which is a reserved word in SystemVerilog (argument passing
by reference). Icarus (`-g2012`) and slang both refuse a port declared as `input logic ref`; Yosys's own
reader accepts it, so the error shows only in the simulator and the flow's front end.

Fix: the top level declares the port as the escaped identifier `\ref ` and passes it to the submodules,
whose clock ports are named `clock`. The port's name in the synthesised netlist and in cocotb
(`dut["ref"]`) is `ref`, as in the plan and in `cusp_pll`.
