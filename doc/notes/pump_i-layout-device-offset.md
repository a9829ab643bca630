# pump_i layout: generated devices landed off their coordinates

- Failed: in a trial cell with four device types placed by cf::device at x = 0, 20, 40 and 80 um,
  y = 0, the first sat at the origin, the others off it (the pfet at y = 3.425 um, not 0).
- Cause: cf::device in layout/common.tcl moves the new instance by the fixed box of
  `[lindex [cellname list children $top] end]`, which Magic does not list in creation order, so from
  the second device type on it reads another cell's box.
- Fix: pump_i.tcl places each device at the origin through cf::device, finds the newly generated cell
  by comparing the children before and after, and moves the instance by the difference of the two
  boxes. The change to common.tcl itself is for the lead (reported, not made here).
- Later: cf::device now reads the generated cell from the selection (`what -list`) and places each
  device where it is asked (1ac6892); pump_i.tcl's own placement was dropped, and its GDS is
  unchanged (XOR of the two builds, no layer differs).
