* two-pole loop with a known return ratio: 100 / ((1 + s/(2 pi 1 kHz)) (1 + s/(2 pi 100 kHz)))
.subckt twopole vss
g1 b vss a vss 1m
r1 b vss 10k
c1 b vss 15.915n
g2 vss a b vss 1m
r2 a vss 10k
c2 a vss 159.15p
.ends twopole
