# pump_p layout: repeated devices not placed, top cell left closed

- Failed: the first script lost every second instance of a device with the same parameters (the
  eight switches, the logic transistors), and after the first cf::device-style read of a generated
  cell's fixed box the drawing went on in that cell, not in pump_p.
- Cause: the kit's generator reuses the cell of identical parameters and places it at the cursor box,
  and Magic refuses to place a cell on an exact copy of itself. `load` of the generated cell and back
  to the top cell (as cf::device does) leaves the generated cell open in this Magic (8.3.629) when the
  top cell has no file yet.
- Fix: pump_p.tcl generates each device at a place of its own and reads the instance's box instead of
  loading its cell. The kit's devices are symmetric about their origin, with the well or plate 0.265 um
  past the guard ring, so the box gives the origin and the ring.
- Later: cf::device no longer loads the generated cell; it reads it from the selection and places the
  device at its own point (1ac6892). pump_p.tcl keeps its `generate`, which also returns the guard
  ring's extent that its rows need.
