# divider: counts flipped 23/25 with a correct divider

- Failed: counts_between on pulse edges gave 25, 24, 25, 24 at tt while every divided period was
  24.01 input periods long.
- Why: the pulse edge sat within ~3 ps of an input zero crossing; ps of settling moved it across.
- Changed: the bench counts with centred_counts (benches/divider.py): all divided edges moved by one
  common offset to mid-way between input crossings, then counts_between; whole-cycle errors remain
  (tests/test_divider.py).
