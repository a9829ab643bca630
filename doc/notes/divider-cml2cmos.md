# divider: CML-to-CMOS converter, two failed versions

- Failed 1: source followers (res_high_po loads) into an nfet pair with a resistor tail: the pair's
  source sat at 0.03 V, its current collapsed and ao took ~300 ps to rise (0.52 to 0.59 ns from the
  prescaler edge to mc at tt).
- Failed 2: AC coupling (MIM) into replica-biased inverters: fast (~70 ps), but idle at the trip point,
  so ck sat mid-rail during reset and the counters took a false edge at the release (first pulse before
  the first prescaler edge: the counter state after reset was not defined by the prescaler).
- Changed: DC-coupled nfet pair with pfet diode loads mirrored to a push-pull output (rail to rail, ck
  low while outp is low); pfet loads W = 2 needed 1.3 V at the tail current, now W = 6 at 0.13 mA.
