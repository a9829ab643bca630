# pump_i layout: switch nodes and vi carried long wires

- Failed: with every trunk but the PFD's four on the right edge, extraction gave 64 fF on sp, 55 fF
  on sn and 85 fF on vi (signoff extract, capacitance only), against the schematic's single 5 fF
  estimate on vi. The switches sit at the left edge, so each of those tracks crossed the whole block.
- Fix: sp, sn and vi have their trunks on the left, beside the switches; only vi's lowest track runs
  on to its pin on the right edge. Extracted then: sp 34.8 fF, sn 26.7 fF, vi 48.7 fF; with the
  follower pairs later drawn as ABBA halves (wider rows): sp 33.4 fF, sn 24.9 fF, vi 53.5 fF.
- Moving vi's trunk first cut the supply rails short (the rails' length was taken from vi's trunk),
  and LVS found the rails open; the right edge is now the outermost trunk.
