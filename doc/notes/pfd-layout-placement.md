# pfd layout: devices off their places, and a notch between two pads

- Failed: the first `make layout` of layout/pfd.tcl reported 479 Magic DRC errors (nwell spacing, m1
  spacing and area) around devices that sat up to 2.5 um from where the script put them.
- Cause: cf::device centres a device from the fixed box of the last child that `cellname list
  children` returns. Once the generator reuses a cell of the same size, that child is another cell,
  so the offset is another device's. A Tcl `$w / 2` of an integer width (9, 15) then halved as an
  integer, so the two 9 um and 15 um pfets were placed 0.5 um low.
- Fix: every device is re-centred on its own instance box after cf::device, and half widths are
  taken with `2.0`. common.tcl is the lead's, so the lookup is reported rather than changed.
- Failed next: 20 m3 spacing errors where an nfet column and a pfet column of one net landed on the
  same track 0.6 um apart: their 0.5 um pads left a 0.1 um notch in one shape.
- Fix: where two columns of a net on a track are closer than 0.9 um, one m3 pad covers both.
