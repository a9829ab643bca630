# vco: K_I is not flat within +-25 % over the window

What failed: K_I over five steps of the flagged window (0.265 to 0.735 of vdd), in the band nearest
2.4 GHz, departs from its end-to-end value by up to 42.5 % at tt (band 4), 39.3 % at ss (band 5) and
43.5 % at ff (band 2), against review R2's +-25 %. At tt the steps give 129, 178, 184, 148 and 83 MHz/V
against 145 end to end (vco bench, f_mid_l0..l5). Why: one inversion C-V step, about 0.5 V wide under
the 0.43 V gate swing, spans a window of 0.85 V: K peaks mid-window and falls at both ends. Tried:
varactor split into L = 0.15 / 0.5 / 2 um parts (V_th 0.71 / 0.63 / 0.55 V), 33 -> 30 % on the sizing
deck; vgb 80 mV higher, 46 -> 40 %. Not adopted: neither reaches 25 %, and both break the one-unit V_th
replica in the bias cell. The loop takes bandwidth and phase margin at the window's ends and middle
instead (review V5).
