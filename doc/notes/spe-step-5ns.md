# spe: a 5 ns largest step moved a sample by 1.6 ps

- Failed: with the spe deck's largest step at 5 ns instead of 1 ns (review W7, to cut the presets'
  and quiet parts' steps), the CI run of 757d998 read ff sample 2 at 14.46 ps; the bench before the
  change gave 12.90 ps on that run's header and cells. Three other samples held within 0.05 ps by
  hand, so the hand runs missed it.
- Cause: the step, not the new start from the operating point (hand runs on ff sample 2: new start
  at 1 ns 12.90 ps, old start at 5 ns 14.46 ps). Each cycle's vi is averaged over the 2 ns before
  its bound (SPAN), and 5 ns steps leave one or two points there, so the step of vi per cycle and
  the fit's slope (28.58 against 29.74 uV/ps) moved.
- Fix: the largest step is 1 ns again (9aac24e; spe.TMAX, with the reason beside it). The CI run of
  9aac24e read ff sample 2 at 12.90 ps.
