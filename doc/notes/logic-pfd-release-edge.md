# Logic: the PFD released on ref's rising edge

- Failed: in a copy of commit 9a9ed8b with the sequencer's clear sent to the PFD straight from its
  rising-edge flop, both x2 cases failed two checks each. From lock, the first drop gave a hold, the
  return from it a second one, and acquisition then timed out: fail at 17.4 µs, lock 14.94 µs after
  the last dropped edge (logic bench, tt parameter set with f falling with vi, model).
- Cause: hold ends by releasing the PFD on a ref edge. In lock the divided edge trails ref by a few
  ps, which is after the release in the model and can be in silicon when the flop's delay is shorter
  than the phase error. The PFD then takes the divided edge first, keeps dn on for a whole period and
  pairs every later edge a period apart. Rule D fired on that release, and the second time the PFD
  was left mispaired, which rule D reads as a slip.
- Fix: the clear passes a flop on ref's falling edge (clear_late in `rtl/cusp_logic.sv`), so the PFD
  is cleared and released half a period from both of its inputs in lock, at loop close as on leaving
  hold. The logic bench's model takes pfd_clr at that edge.
