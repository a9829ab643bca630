# spe bench: vi leaves its held point in some mismatch samples

- Failed: in the CI run of 2026-12-20 the spe bench refused 12 of its 30 runs: at tt samples 4, 5, 7,
  8, 9 (vi at 0.39-0.55 V instead of the window's low end, 0.45 V) and at ff samples 2, 4, 8 (low end,
  0.52 V) and 5, 6, 9, 10 (middle, 0.945 V, moved to 0.77-1.50 V). All ten ss samples ran (3.5-10.2
  ps); the measured tt and ff samples gave 8.2-18.3 ps.
- Cause: the bench set no state on the PFD, so the refused samples powered up with up or dn set and
  pump_i pulled vi through the preset switch before the loop closed. The pumps were also measured
  about 70 ns after they were enabled, long before they settle (doc/notes/pump-enable-settling.md).
- Fix: the PFD's clr is held through a kit inverter until the loop closes, in the quiet part of a
  cycle, with no .ic on the PFD. pdn and cp_en switch together and the loop closes 2 us later with the
  filter preset. The three window points run in one transient, and each later point clears the PFD
  and presets vi again for 600 ns (300 ns left vi 16 mV and 30 mV short of the middle and high end).
