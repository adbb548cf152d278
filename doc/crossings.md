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

Of the other whole-macro benches only chop was run at the crossings, on the integrated macro (below); tones, dcgrid and startup were not.

## Both outputs

The integrated macro (branch macroint, which is not in this repository, at a commit that held main's drawn gm, bias, integ_caps and TIA) ran its chop bench once at each crossing without mismatch samples (`signoff sim signoff/crossings.toml chop --samples 0`), reading the analog output over the last cx period of each 60 us window and pavg over each pavg_valid span. The integrator is not in the macro on main, so this is the only run of both outputs at the crossings.

| Crossing | Supply (uA) | Offset (% FS) | Untrimmed gain (%) | Ripple (mV) | pavg gain (%) | pavg offset (% FS) | pavg against analog (%) | pavg ripple (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 73.6 | 0.038 | +3.22 | 2.74 | +3.02 | 0.040 | 0.205 | 0.59 |
| ff_cold_low | stopped | | | | | | | |
| ff_hot_low | 90.5 | 0.003 | +1.78 | 6.02 | +1.39 | 0.113 | 0.488 | 0.83 |
| ss_passive_bcs | 89.0 | 0.001 | +1.27 | 1.44 | +0.92 | 0.020 | 0.357 | 0.84 |
| ff_passive_wcs | 75.9 | 0.032 | -0.04 | 4.90 | -0.42 | 0.165 | 0.523 | 0.71 |

- ff_cold_low stopped with a timestep too small in all three tries, the last at 95.0 us, so it has no figures.
- The supply row is set at tt alone, but with the integrator running ff_hot_low draws 90.5 uA and ss_passive_bcs 89.0 uA, at or over the 90 uA of the typical corner.
- pavg and the analog reading of the same window agree within 0.5 % at three of the four crossings that ran. ff_passive_wcs reads 0.523 %.
- pavg's offset stays within the 0.5 % FS row everywhere; ff_hot_low and ff_passive_wcs miss its 0.1 % stretch. Its ripple stays under 1 mV.
- Two runs (ss_hot and ss_passive_bcs) finished on their second try.
