# pfd: runt output pulses at ff after the output pair was widened

- Failed: with every stage of the output pair ahead of the drivers at three times its width
  (spe-attempts.md, attempt 7) the blocks bench's PFD deck, hand-run on the nominal models at ff
  (-40 C, 1.89 V, schematic, build/a7/pfd_new_ff), found no up pulse: up peaked at 1.43 V and upb
  fell only to 0.83 V, where the committed PFD gives a 101.5 ps pulse (build/a7/pfd_old_ff). The
  pulse was 103.4 ps at tt (the loop bench's own PFD run, build/a7/loop_tt; 142.1 before,
  build/a7/pfd_old_tt) and 173.8 ps at ss (build/a7/pfd_new_ss). The spe
  bench at ff still read 1.1 to 9.8 ps, because the runt pulses of up and dn stay alike.
- Cause: the state latch's ui and uib carry three times the buffers' gate. Their set edge, pulled
  through the 2 um DCVSL stack, slows more than their reset edge, which the 2 um reset pfet and the
  1.68 um pull-down drive from rstb, so the output's rising edge moves later than its falling edge
  and the pulse loses about 35 ps at every corner.
- Fix: the reset delay's resistor RD from L = 3 to L = 9 (about 8 kohm), which lengthens the pulse
  by about the same time at every corner, because poly does not follow the MOS corner. The deck
  gives 143.8, 211.9 and 105.2 ps at tt, ss and ff (build/a7/pfd_rd9_{tt,ss,ff}); L = 8 gave 205.6
  and 100.2 ps at ss and ff, too close to the plan's 100 ps at ff. The pulse at ss is 8 ps longer
  than before the change (204 ps), and review V6's fix, a reset timed from a bias current, is still
  open.
