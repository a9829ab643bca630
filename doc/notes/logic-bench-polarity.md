# Logic bench: frequency falling with vi (review X8)

- Failed: with the parameter set whose frequency falls with vi (tests/cases/model_tt.json from the
  x6-model branch, commit 40a78d2), s2_vi_rail failed 2 checks. The drifting band table drove vi out
  of the window's low end, and the case looked for vi_hi and vi above the window.
- Cause: the case took the window's high end as its fast end.
- Fix: the case reads the end from the band's frequency at each end of the window and checks that
  end's flag (vi_lo here).

The gap cases placed their lock point near the window's middle (0.92 V in band 3), where the search
leaves it. They now lock on the nearest band by the override, with the band table scaled so that the
lock point is the middle of the window's third at the slow end, towards which dn's step in a gap
moves vi: 1.182 V in the top third with frequency falling with vi (0.618 V before the flip). Every
gap read a vi step of +22.0 mV and the flags clear at the return (logic bench, tt parameter set,
model, commit 9a9ed8b).
