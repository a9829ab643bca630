# pump_p layout: via stack too close to the MIM capacitors

- Failed: 16 capm.11 errors (capm to unrelated m3 under 1.34 um) above the three capacitors.
- Cause: the m3 pad of each top plate's m2-to-m4 via stack sat 0.9 um above the bottom plate.
- Fix: the capacitor row's track channel starts 1.9 um above the m3 plate.
