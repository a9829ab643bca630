# blocks: the oscillator's vi port measured against vpre

- Failed: the .ac on the vco cell's control ports gave a vi capacitance that fell from 1.26 pF at
  100 kHz to 0.81 pF at 20 MHz, with a real part of up to 30 % of the admittance, so the fit to
  Y = jwC missed by 20 % (tt).
- Cause: the AC source sat between vi and the bias cell's vpre, which reaches vcm through its own
  res_high_po and MIM; the port current returned through that RC, in series with the port.
- Fix: vi and vp are held from ground at the operating point's vpre and vcm (`alter` after an `op`),
  and the capacitance fits stop at 5 MHz, above which the varactors' channels add loss.
