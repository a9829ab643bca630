# vco: K_I is not flat within +-25 % over the window

What failed: K_I over five steps of the window [0.45, vdd - 0.45] V deviates from its band's mean by up
to 52 % (tt) and 45 % (ss), against review R2's +-25 % (band 4 at tt: 120, 177, 184, 143, 76 MHz/V
against a mean of 140). Why: one inversion C-V step, ~0.5 V wide under the ~0.43 V gate swing, spans a
0.9 V window: K peaks mid-window and falls at both ends. Tried: varactor split into L = 0.15 / 0.5 / 2 um
parts (V_th 0.71 / 0.63 / 0.55 V): 33 -> 30 % on the sizing deck; vgb 80 mV higher: 46 -> 40 %. Not
adopted: neither reaches 25 %, and both break the one-unit V_th replica in the bias cell.
