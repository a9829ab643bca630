# pump bench: the running tank made the 2 us settle too dear

- Failed: the lock run with the oscillator running from t = 0 took 630 CPU seconds for 1.19 us of
  transient (tt), most of it in the 1 us before the close, against a bench budget near 500 s a corner.
- Fix: a switch of 10 ohm across the coil holds the tank while the bias and pumps settle, so that part
  runs at long time steps. It opens 200 ns before the close with a 100 uA kick, while the filter still
  presets vp and vi, so the varactor gates' start-up charge is taken by the presets.
