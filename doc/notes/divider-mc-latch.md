# divider: mc retime latch leaked at ss -40 C

- Failed: at ss, -40 C, 1.71 V the prescaler never divided by 4 (25 cycles a period, tt/ss 125 C fine).
- Why: the mc latch (W = 1 pairs, 0.15 mA) is clocked by Q2 (0.5 V swing); at ss cold its clock pair
  needed more overdrive than that swing, both sides conducted, and the latch let mc through while
  Q2 was high, so FF3 sampled the new mc late in the window and added the fifth state.
- Changed: latch pairs W = 3 and clock pair W = 4 (same 0.15 mA); ss -40 C counts 24.
