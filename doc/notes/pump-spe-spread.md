# pump_i: the static phase error's spread is dynamic, not the DC current mismatch

What was seen: over fixed-seed mismatch samples (spe bench, tt, bench pulses in place of the PFD) the
static phase error at vi = 1.35 V spread with a sigma near 5 ps (six seeds), while pump_i's DC up/dn
mismatch in the same decks was 0.4 % (nominal) and 1.6 % (seed 1), 0.5-2 ps at a 120 ps pulse. The excess charge builds up while both
switches are on (switch-node transients), not in the DC currents.
Tried in scratch runs: lvt nmos switches (six seeds: sigma near 8 ps), lvt nmos and pmos switches
(seed 1 and nominal: worse), 0.5 pF on pump_i's cascode gates (seed 1: no change). Kept: the W=4/W=2 switches with the pmos well on sp.
Open: a lower switch-node capacitance (short cascodes, re-biased) is the next thing to try.
