# Fault pump_p_fixed_units after pump_p was drawn

Cause: the fault typed MP0 and MNS0 with 60 units in xschem/pump_p.sch only. Once pump_p is simulated
from its layout, the patched schematic no longer matches the drawing, so `signoff extract` stops on
the match (XMP0 W=480 in the schematic, 240 in the layout) and the blocks bench cannot run: a crash,
which is no catch.

Fix: the same slip made in both views, as a designer would: the patch also draws 30 drain pairs of
s0 and n0 in layout/pump_p.tcl instead of 15, and the fault's build is `make netlist layout`. On a
patched copy the layout matches the patched schematic (`signoff extract signoff/cusp_fabric.toml
pump_p` wrote the netlist).
