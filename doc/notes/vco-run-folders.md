# vco: two runs in one folder lost their .spiceinit

What failed: with two points running side by side in the bench's folder, one pass wrote its `wrdata`
with a time column for every vector (118 columns for 59 vectors) and the bench stopped.

Why: `spice.run` rewrites `.spiceinit` in the run folder before every deck. The second ngspice started
while the first thread was rewriting it and read it empty, so `wr_singlescale` was lost, and with it
`num_threads=1` and `ng_nomodcheck`.

What changed: every point and the start-up run get a folder of their own under the bench's folder.
