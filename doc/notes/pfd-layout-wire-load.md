# pfd layout: the extracted PFD is too slow for its wire

- Failed, first drawing (one track for each of 39 nets, 3 um slots, columns up to 30 um long): the
  extracted PFD gave no up or dn pulse at all in the blocks bench's PFD deck at tt
  (`signoff sim signoff/pfd.toml pfd_skew --corner tt`). ui rose 0.6 ns after ref and the reset
  came back before the output buffer had passed the edge on. Magic extracted 19 to 41 fF of wire on
  the latches' nets (rp 20.6, ui 31.2, uib 35.8, rstb 40.5 fF) where the schematic has none.
- Tried: 11 tracks shared by nets that do not meet, slots closed up to 2.2 um beside rail sources,
  nfet and pfet that share a gate or drain in one slot, strips jogged out at the channel end. Wire
  on those nets fell to 10 to 30 fF (rp 10.5, rn 11.7, ui 16.1, uib 20.7, rst 21.5, rstb 29.7 fF),
  8326 um2 for 16497. The PFD now works at tt and ff, but (extracted against schematic, same bench):
  up crosses upb 854 ps after ref against 507 ps at tt, the reset is 550 ps against 117 ps at tt and
  424 against 82 ps at ff, and at ss up crosses upb 1082 ps after ref, beyond the deck's 1 ns window,
  so the bench fails there (timed by hand over 3 ns: reset 737 ps, skew -9.6 ps).
  Track pitch 1.2 um for 0.8 um moved the coupling to ground and changed nothing (tt: 533 ps).
- Cause: the DCVSL loads, latch pull-ups and reset inverters are 0.42 to 0.84 um devices sized on
  a schematic with no wire. Each such net carries 5 to 10 gates, by estimate 3 to 6 fF with the
  junctions, so 10 to 20 fF of wire slows every stage two to three times. A guard ring round every
  device and one shared channel give every net at least one via stack, a column of a few um and a
  track of 20 to 50 um.
- Hand runs of the same deck with every extracted wire capacitor of the PFD scaled (build run
  folders copied to /tmp, timed over 3 ns): at half the wire, up crosses upb 665 ps after ref and the
  reset is 339 ps at tt (846 and 462 ps at ss); at a quarter, 569 and 232 ps at tt (726 and 324 ps at
  ss). Even 3 to 7 fF on the latch nets doubles the reset at tt, so no drawing of this schematic
  keeps the reset in 100 to 150 ps.
- Next (not done): the schematic resized for the wire a drawing gives (10 to 20 fF on each latch
  net in this style, a few fF in a dense one with shared diffusion), with a wire estimate on each
  of those nets, then drawn again. That is a design decision beyond this layout.
