# pfd layout: pfets 15 um from their n-tap

- Failed: the first compact drawing passed Magic DRC in the script but signoff's drc failed 88
  times on LU.3 (p-diffusion within 15 um of an n-tap). The pfets stand on the channel side of
  their row and the tap strip ran only under the vdd rail, past the 15 um pfets (MBUP3, MBUP4).
- Fix: a second n-tap strip under the pfets' gate contacts, li only because the lanes cross it on
  m1, joined to the vdd rail by m1 beyond each end of the row. It first sat 0.185 um from the gate
  contacts (licon.14, licon.4 against the npc) and now sits 0.36 um below the channel's top edge.
