# vco: vgb settles 1.0 us (tt) to 1.4 us (ss) after power-up

Found: the start-up run (band 0, vi at the window's low end, supply ramp of 20 ns) carried on to
1.2 us at tt and 1.5 us at ss. The tank reaches its swing within 110 ns, but vgb comes within 1 mV of
its rest value only at 1.0 us (tt) and 1.41 us (ss; 10 mV at 1.20 us). At 1 us, the end of the
sequencer's bias settle, vgb is 56 mV low at ss, which puts band 0 about 12 MHz high.

Why: the four varactor gates hang on vgb through their 3.9 kohm, with 22 pF of coupling capacitors
behind them, and the replica's current source (MG1) charges them at about 0.8 V/us at ss.

Open: either the bias cell charges vgb faster while pdn falls, or the sequencer waits 1.5 us. The
first band-search window then starts with vgb settled.
