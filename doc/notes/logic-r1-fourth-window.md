# Logic bench: R1 placements that never used the fourth window

The first R1 case shifted the band table from half a step below to 0.4 step above the nearest band
(band 3 at tt). Band 3 was the nearest band in every placement and, being odd, it is always the third
trial, so the search kept it without the fourth window. A sequencer that ignored the fourth window
still passed all ten placements.

Fix: the ten placements move the target from the nearest band's centre towards the next band up, a
tenth of a step at a time, so the last four need the fourth window to keep band 4. Each placement also
checks that the kept band is the nearest in count (within one count), because with the bands' 55 %
overlap at tt the wrong band of the bracket still locks. The sequencer with the fourth window removed
now fails three placements.
