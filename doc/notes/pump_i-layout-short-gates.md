# pump_i layout: short-gate switch pairs shorted their gates to the strips

- Failed: the first drawing had each switch pair (and the enable logic) as one two-finger device with
  L = 0.15 um. Magic DRC was clean, but LVS found vdd and vss shorted, and vi, upb, dnb, sp and sn
  on one net.
- Cause: with L = 0.15 um the kit's generator contacts every other finger's gate from below, even with
  botc 0. The m1 stubs that drop from the source and drain strips to the channel below run through
  that contact, so the enable inverter's pair tied en to enb and to both rails, and the switches tied
  their gates to vi and the switch nodes (Magic's own flat extraction, read by hand).
- Fix: one single-finger device for each short gate (its contact is at the top only), the two halves
  of a pair side by side in one shared ring with the switch node's strips facing. LVS then matched
  (signoff run signoff/pump_i.toml --only drc,lvs,pex,lef).
