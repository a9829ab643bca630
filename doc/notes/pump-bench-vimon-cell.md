# pump bench: vimon among its cells for the lock-point gain's run

- Failed: the first pump bench run at tt with the lock-point gain's run (blocks.measure_gain) stopped
  before simulating: the gain deck ends the bias cell's ib_mon output in vimon's own ib diode, which
  blocks.input_diode copies from vimon's netlist, and the pump bench's cell list had no vimon.
- Fix: vimon joins the pump bench's cells in signoff/cusp_fabric.toml (6317985). The bench still
  fails, as it should, when a cell whose diode it needs is missing.
