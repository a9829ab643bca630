# Static phase error: the recorded attempts

The row is at most 25 ps at every corner over 10 fixed-seed mismatch samples, with no trim.

| attempt | what changed | result |
|---|---|---|
| 1 | first loop: spe bench with vi preset and held, three offsets stepped | 12 of 30 samples refused (vi drifted, doc/notes/spe-vi-drift.md); measured samples 3.5 to 18.3 ps |
| 2 | PFD cleared by clr, pumps enabled with the bias 2 us before the close, 44 cycles a window point, vp and vi loaded by the oscillator's ports measured by .ac | all 30 samples measured; 6 over 25 ps: 28.9 and 36.9 ps at tt, 25.1, 32.7 and 32.1 ps at ss, 33.8 ps at ff (spe bench, `signoff sim`, 10 samples a corner) |

Analysis after attempt 2: with div 10 ps late, the PFD's dnb turns on 18 ps after upb and stays on
26 ps less than up, so pump_p's net charge moves about 18 fC a cycle, six times the 3 fC that
300 uA over 10 ps gives. vp moves about 16 mV, and through the matching amplifier that pump_p and
pump_i share, pump_i's up/down balance moves with it. The spread of the measured slope (9 to 34 uV a
ps) comes from this coupling, and the worst samples are those whose pump_i mismatch adds to it.
The next attempt is in the PFD's complement stages (the true and complement outputs must cross
together at small offsets) and is made with the drawn PFD, whose skew row is judged extracted.
