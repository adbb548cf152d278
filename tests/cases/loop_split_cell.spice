* the two-pole loop of loop_cell.spice with its second stage as two equal halves in parallel
.subckt half out vss in
g1 vss out in vss 0.5m
.ends half
.subckt twohalves vss
g1 b vss a vss 1m
r1 b vss 10k
c1 b vss 15.915n
x2a a vss b half
x2b a vss b half
r2 a vss 10k
c2 a vss 159.15p
.ends twohalves
