# pump_p layout: gate risers too close to the source and drain metal

- Failed: Magic DRC found 768 met1.2 errors (m1 spacing under 0.14 um) at the L = 0.15 um devices.
- Cause: cf::wire grows a wire by half its width at both ends, so a 0.26 um riser started at the gate
  contact's lower edge reached 0.13 um below it, 0.075 um from the column metal.
- Fix: each riser starts half its width above the contact's lower edge.
