* ----------------------------------------------------------------------------
* pfd_pumps.spice   PFD into both pumps, loop polarity swapped
* ----------------------------------------------------------------------------
* Frequency falls with vp and vi, so the PFD's dn drives each pump's up switches and its up the
* dn switches. Every deck that joins the PFD to the pumps instantiates this one subcircuit.
.subckt pfd_pumps vdd vddp vddi vss ref div divb clr dns ib_pp ib_pi t0 t1 t2 t3 en vp vi
Xpfd vdd  vss ref div divb clr up upb dn dnb dns pfd

* ---- pumps, up and dn swapped
Xpp  vddp vss dn dnb up upb ib_pp t0 t1 t2 t3 en vp vbn vbnc vbp vbpc pump_p
Xpi  vddi vss dn dnb up upb ib_pi en vi vbn vbnc vbp vbpc pump_i

* ---- dummy gates
* The pumps' up ports carry 28 um of pfet and 1 of nfet gate, their dn ports 26 of nfet and 2 of
* pfet, and no dummy can take gate away. Both sets on every output (54 um) cut up's peak to 1.59 V
* at tt, so the load is kept by its edge: on the dn ports up and upb rise slower than today, and dn
* and dnb take nfet gate until they rise as they did (20-80 %, tt, ss, ff, hand-run).
Xdm_dn  vss dn  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1   $ dn on 28 p + 1 n rose 4.6 ps early at tt
Xdm_dnb vss dnb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 m=1

* ---- estimated wire loads
Cw_up   up   vss 5f   $ PFD to both pumps, 50 um
Cw_upb  upb  vss 5f
Cw_dn   dn   vss 5f
Cw_dnb  dnb  vss 5f
.ends pfd_pumps
