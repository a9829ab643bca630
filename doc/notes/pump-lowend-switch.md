# pump_i: the pmos steering switch ran saturated at the window's low end

What failed: spe at ff (-40 C, 1.89 V), vi = 0.45 V, three mismatch samples: 4.6, -2.9 and 28.0 ps
(the row is 25 ps); six scratch seeds spread from -47 to +28 ps. With its gate at 0 V and the switch
node near 1.0 V, the pmos up switch is a source follower there, so the threshold mismatch between it and
its dummy moves the switch node at every edge and that charge lands in vi.
Change: each steering switch is a transmission gate on the PFD's true and complementary outputs (an
nfet W=1 beside each pmos up switch, a pfet W=2 beside each nmos dn switch, the same in the replica).
Ten samples at ff then still gave -9 to -32 ps at the low end; after pump_p's dn switches went to
W=24 (equal gate load on up/upb and dn/dnb) and C_P to 0.64 pF (the vco's input counted), ten samples
gave -9.7 to +0.8 ps there and 14.5 ps worst (both changes in one step; which one moved it is not known).
