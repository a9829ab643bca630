# Reference watch: single dropped edges in acquisition (review X2)

A reference that drops one edge in 50 for 10 µs was seen only at its first drop. That drop, in lock,
put the loop in hold and back in acquire, where the dn rule was off. Every later drop then gave a
period of dn (about 52 mV on vi), acquisition never settled, and the time-out raised cal_fail and
spent a retry. Lock came back 14.87 µs after the last dropped edge, and the status read cal_fail set.
Dropped from the first edge after loop close, the edges left no ref-lost mark at all (lock 14.8 µs
after the last drop, ref-lost sticky clear). Logic bench, tt parameter set with f rising with vi,
model, RTL of commit a1d44a2 before the change below.

The watch now tells a dropped edge from a cycle slip, and the behaviour was not kept. The ref-side
toggle that the review suggested cannot do it. It reaches the div_out side two divided edges late,
and a divided clock 0.1 % fast (case r5_no_false_lock) shows "no toggle since the edge before" with dn
set once every beat, as a dropped edge does. lkw can, because it holds its sample of the last ref
edge. A divided edge inside lkw's window at one ref edge followed, one divided period later, by a dn
still set a div_out pulse after the divided edge means that ref's next edge is missing. A slip would
need the phase to move by the pulse less 1 ns (3.27 ns at tt) in one period.

The rule D of `rtl/reference_watch.sv` is therefore, at each falling edge of div_out:
dn = 1, dn = 0 at the falling edge before, and lkw = 1 (or the divider's first edge since div_rst),
in every state. Two more changes came with it (notes logic-dn-lkw-slip.md, logic-first-edge-drop.md
and logic-pfd-release-edge.md): ref_lost is released only once the ref side holds the PFD clear
itself, and the sequencer's clear reaches the PFD on ref's falling edge.

Each dropped edge now enters hold from acquire or locked and re-closes from holdover about 10 cycles
later. With edges dropped every 50 cycles for 10 µs, from lock and from the first edge after loop
close, each of the 20 drops gave a hold and a vi step of 0.43 periods of I_I on C_I, lock returned
2.64 µs after the last dropped edge, no fail was entered, and the status read locked with the
ref-lost sticky bit set and cal_fail clear (logic bench, tt parameter set with f falling with vi,
model, commit 9a9ed8b). Starting the drops 0 to 48 cycles after loop close gave the same in every
case (a hand-run copy of the drop case, same commit).

A drop while lkw reads 0, in acquisition with the phase error outside lkw's window, is still not
seen. It acts on the loop as a cycle slip does, and only the lock windows and the time-out see it.
A ref edge that comes more than about one div_out pulse late is taken as a lost edge.
