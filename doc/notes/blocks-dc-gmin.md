# blocks: every DC point of the pump deck needs a gmin stepping

- Failed: the pump currents deck (bias cell and both pumps, 20 mV steps from 0 to vdd, and
  the sixteen trim codes as separate operating points) took 124 CPU s at tt.
- Cause: ngspice needs a dynamic gmin stepping at every DC point once the bias cell is in the deck
  (about 0.25 s a point with the pumps); raising itl1/itl2, rshunt or gmin does not avoid it. The
  bias cell alone needs it at every point, and the pumps on ideal bias currents at about half of
  them, so the cause was not found in the bench.
- Fix: 0.1 V steps (the pumps' tables are flat inside the window and the model interpolates
  linearly), and the trim codes stepped by one DC sweep of a code voltage through B-sources. The deck
  now takes about 30 CPU s (tt).
