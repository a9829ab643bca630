# pump: steering switches in saturation

What failed: pump_p's first pmos steering switches (W=6, L=0.15, well on vdd) dropped 0.47 V at 285 uA
(DC operating point, tt): with the body at vdd their |Vth| was 0.83 V, so they ran as source followers and
the source cascode left saturation above vp = 1.0 V. The nmos switches (W=5) dropped 0.2 V.
Change: pmos switches W=24 with the well on the switch node sp, nmos switches W=12. The DC sweep
(benches/unit/pump_match.sp, tt) then holds up/dn within 0.35 % from vp 0.45 V to 1.35 V.
pump_i's switches got the same well connection (W=4 pmos, W=2 nmos).
