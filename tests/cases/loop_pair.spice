* differential pair of two-pole loops; common mode has a tenfold lower first stage
.subckt twopair vss
g1p bp vss ap vss 1m
g1n bn vss an vss 1m
r1p bp vss 10k
r1n bn vss 10k
c1p bp vss 15.915n
c1n bn vss 15.915n
g2p vss ap bp vss 1m
g2n vss an bn vss 1m
r2p ap vss 10k
r2n an vss 10k
c2p ap vss 159.15p
c2n an vss 159.15p
gcm1 vss ap bp vss -0.45m
gcm2 vss ap bn vss -0.45m
gcm3 vss an bp vss -0.45m
gcm4 vss an bn vss -0.45m
.ends twopair
