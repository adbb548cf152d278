# Crossings

The macro is signed off at tt, slow_cold (ss, -40 C, 3.0 V, passives wcs) and fast_hot (ff, 105 C, 3.6 V, passives bcs). We also ran each block's shortest bench once where the process corner crosses the other conditions: ss hot, ff cold and ff hot at the low supply, and the passives against the transistors. These runs are outside CI. The corners are in signoff/crossings.toml, `make crossings` runs them, and tools/crossings_table.py writes the table in crossings.table.md from the run's spec tables. The figures below come from that run on commit 375c98b's design (the drawn core, the guarded demodulator and the current-mirror TIA), with `signoff sim` on each crossing corner.

Every locked row that these benches carry holds at every crossing: TIA differential and common-mode phase margin, TIA unity-gain bandwidth, bias loop and both transconductor loop phase margins. So do the project rows for the phase generator (gap, edges, skew, hold), the core's own nonlinearity, the trim weights, bias start-up and the TIA supply.

These project stretch rows miss at the crossings:

- **Chain residual at the end of the guard.** 0.12 to 0.26 % at ss_passive_bcs, ss_hot and ff_cold_low, 0.86 % at ff_hot_low and 1.12 % at ff_passive_wcs, against 0.05 %. The three signed-off corners read 0.26, 0.10 and 1.65 % on the extracted core (the CI run of commit 0dae39a). The step bench holds the choppers static, so after its full-scale step the TIA also charges the output filter through the demodulator, which conducts all the time there. We expect that load current (2 V across 270 kOhm, 7.4 uA at first) to outrun the class-AB pull-up at the hot ff crossings, but no run has confirmed it. In chopping mode the guard keeps the demodulator open during the reversal, so the static bench may overstate the error there. The hot ff crossings are kept as listed misses.
- **Chain settling area b.** 267 to 444 ns against the 130 ns target, as at the signed-off corners (missed everywhere).
- **TIA settling area alone.** 131 ns at ss_hot and 130 ns at ff_passive_wcs against 120 ns, where Rf is at wcs.
- **Filter pole while chopping.** 23.9 to 36.4 kHz. The row is held at tt only, because the pole follows the rppd and cap_cmim corners by design and the gain is trimmed at each corner. The 21 kHz product term moves with it.

## Gain error after trim

The trim bench was run once at each crossing, without mismatch samples (`signoff sim signoff/crossings.toml trim --samples 0` at commit 5cd5aa4, with the loop devices at 1.5/8 um and the phase generator of commit 6014bcf, before the phase gate of commit 9d22bd5). It trims at 27 C and 3.3 V on the crossing's process and passives, then reads the gain at the crossing with the code held. Every crossing holds the +/-5 % limit, but the hot crossings take most of the margin. The figures of commit 953c07e (3/16 um loop devices) are given beside them.

| Crossing | Code | Predicted residual (%) | Gain error after trim (%) | At commit 953c07e (%) |
|---|---|---|---|---|
| ss_hot | 16 | 0.450 | 3.261 | 3.623 |
| ff_cold_low | 15 | 0.444 | 0.514 | 0.461 |
| ff_hot_low | 15 | 0.444 | 3.037 | 3.107 |
| ss_passive_bcs | 16 | 0.350 | 1.226 | 1.332 |
| ff_passive_wcs | 16 | -0.542 | 0.012 | 0.304 |

The command also ran tt, slow_cold and fast_hot. Its sixteen decks took four repeats after a timestep stop: one at ss_hot, one at ff_passive_wcs and two at slow_cold.

The other whole-macro benches (chop, tones, dcgrid, startup) were not run at the crossings.
