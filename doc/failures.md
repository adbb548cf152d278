# Design failures

Each entry is a failure met while building the macro, with its cause and the fix now in the design.

## Transconductors

- **Flipped voltage follower out of saturation at fast_hot.** The input device's drain sat at the feedback device's gate (vdd minus its Vsg) while its source followed the input, so at 3.6 V the drain rose above the source. The drain is now folded into an NMOS sink with a cascode, and a PMOS current source loads the gain node.
- **Loop bench broke on a device name that the split cell no longer has.** gm_loop broke the local loop at XM2P's gate, but the split schematic has XM2P_1 and XM2P_2, and an extraction renumbers every device. A loop line can now name its devices by their nets (xp/yp/vdd/vdd), with drain and source in either order.
- **Model bench lost Rx.** It read Rx as the one rppd named XRX, which the five-segment string and its extraction no longer have. It now follows the rppd string between the resistor's end nets (xp and xn for Rx, outp and inn for Rf, vr and vss for Rb) and simulates that many units, whatever the devices are called. On the extraction at tt it reads 62.50 kOhm, as before.
- **Wire loads of the drawn cell five times the estimate.** yp spans the four M2 and M3 gates of the common-centroid array and the drains in the rows above, 26 fF against 5 fF, and xp 25 fF. The local loop's unity-gain frequency fell from 11.0 to 8.7 MHz at tt and its phase margin rose to 65.8 deg or more, so nothing was changed.

## Bias

- **Start-up held on.** The first pull-up (PMOS 0.3/50 um, gate at vss) ran in strong inversion at 0.6 uA and overpowered the detector, so the kick stayed on and Iref sat near 8 uA. The pull-up gate now sits on vref with L = 100 um (0.07 to 0.12 uA), against a 40-unit detector.
- **Trim currents 7 % high.** The output legs ran at 2.4 V of Vds against 0.55 V on the reference diode, in weak inversion at L = 4 um. Each output now has an NMOS cascode biased from a stacked reference.
- **The bias loop bench lost its break point on the split schematic.** bias_loop broke the loop at the gate of XM2, which became XM2_1 and XM2_2, and Magic's extraction renumbers every device. The break now names the device by its nets (vr:na/vr/tail/vss.2, the loop bench syntax that the transconductor's drawing brought), which finds the same two gates in the schematic and in the extraction.
- **The start-up pull-up could not be drawn at 0.3 um.** The stub via of a 0.3 um wide drain needs 0.35 um of diffusion. The pull-up is now 0.5/166.7 um, the same W/L as 0.3/100.
- **248 KLayout M1.d errors on the first drawing of the bias cell.** The gate contact Metal1 of a 0.45 um gate is 0.33 x 0.21 um, under the 0.09 um2 minimum; the core has no gate that short. The bias cell's finger rows now draw that Metal1 0.2 um taller, away from the diffusion. The Miller capacitor's TopMetal1 strip was also 1.6 um wide, under the 1.64 um of TM1.a.

## Translinear core

- **Nonlinearity 0.27 % FS at fast_hot.** With square loop devices (8/8 um) the 0.4 uA side of each loop sat in moderate inversion. The loop devices are now 6/16 um, which gives about 0.1 % at every corner. W/L of 0.25 was worse again, from mobility reduction.
- **Sourcing cascodes in triode at fast_hot (32 mV short).** Raising the cascode bias starved the output copies at slow_cold, so that was undone. The narrower loop devices raised the loop diode's Vsg, which restored 103 mV of margin.
- **Ibias sink short of headroom at code 31, slow_cold (54 mV).** The sinks feeding the stacks were widened from 1/4 um to 2/4 um, which gives 117 mV.

- **Splitting the matched devices lowered the core's gain.** Half-width units of the 1/4 and 6/16 um devices moved the core's own gain error from -3.55 % to -5.00 % and the chopped gain from -0.81 % to -2.21 % at tt, a narrow-width effect. Total W/L is kept and the trim absorbs it.
- **First drawing carried 2.87 pF of wiring.** The loop node xa alone had 197 fF against an 8 fF estimate, which raised b to 322.5 ns and dropped the chopped gain to -6.62 % at tt. Trunks now run over the arrays at each net's stubs on a 2 um pitch, and the cascode rows sit beside their mirrors, which gives 1.44 pF and -3.83 %.
- **KLayout TGO.f on a tap ring.** A 0.3 um tap ring far from any device grew only 0.84 um of ThickGateOx. The tap rings are 0.36 um wide.
- **LVS refused the estimated wire loads.** The schematic's Cw capacitors are ideal elements. They were removed once the core was drawn.

## TIA

- **Latch at power-up with both outputs at vdd.** Rf pulled the inputs up, the PMOS pair turned off and the first-stage nodes rested at vss, so the output devices never turned on. 50 nA PMOS keepers now feed the first-stage nodes.
- **Phase margin 53 deg at fast_hot.** The first 15 kOhm nulling resistor was under 1/gm of the output stage (30 kOhm), which left a right-half-plane zero near 20 MHz. It is now 45 kOhm with Cc cut from 0.5 to 0.39 pF.
- **Supply 14.2 uA, over its 14 uA share.** The NMOS bias mirror copied 8 % high from channel-length modulation at high Vds. The bias units are now L = 4 um.

- **Output railed on every chopping edge.** Each cx or cy edge flips the product, a 2.1 V differential step at the TIA output. The fixed 3 uA pull-ups could not source Rf and the filter current, so the falling side ran to the rail, the output common mode fell to 0.6 V, the inputs left the core's compliance and the chain took 5 us to recover. The chopped gain read -17.8 % at code 16. The first-stage nodes now drive the pull-up gates through 0.2 pF (class AB), biased by long triode PMOS, and Rf was raised to 0.83 MOhm with Cf scaled to keep Rf Cf, which centres the gain.

- **Slow reversal with a weak-inversion input pair.** An 8/0.5 um pair on a 1 uA tail slewed at about 4 V/us and left a TIA settling area of 185 ns after the 3.2 uA full-scale reversal. The current-mirror TIA uses a 2/2 um pair on a 1.5 uA tail with Cc cut to 0.2 pF, which gives 5.4 to 6.3 V/us and 91 to 115 ns over the corners.
- **Phase margin 58 deg at fast_hot with a 61 kOhm nulling resistor.** The zero sat well above the crossover while the Rf Cf doublet took about 20 deg. The resistor is now 168 kOhm, a left-half-plane zero near 6 MHz; 200 kOhm dropped slow_cold to 50 deg.
- **Common-mode loop lost at +/-1.0 V a side.** With 1 MOhm CM sense resistors the AC-coupled pull-ups (2.5 uA at DC) could not source Rf and the sense resistor together. The sense resistors are now 2 MOhm. The outputs hold +/-1.1 V at tt and slow_cold but only about +/-1.0 V at fast_hot, which still covers full scale at code 0 plus 3-sigma core offset (+/-0.86 V).
- **tia_step had no operating point with the chopper held off.** The off chopper left the filter nodes floating, gmin and source stepping failed, and a bad fallback solution read 19.9 uA at slow_cold. The bench ties each filter node to vref through 1 GOhm.
- **Slew rate read at ten times full scale was meaningless.** The ideal current sources drove the inputs to +/-5 V. The slew rate is now read from a doubled reversal, timing each output through its middle volt.

- **No rppd in the drawn TIA's first LVS.** Magic writes rppd without EXTBlock (111/0), and Magic's own GDS reader then takes no poly as a resistor, so LVS found 0 of 7 resistors. tools/extblock.py now adds EXTBlock over every rppd (GatPoly touching the PolyRes marker, grown 0.18 um) in the GDS that `make layout` writes. At the TIA's 1 um segment pitch the grown shapes left 0.14 um gaps, which KLayout flagged 236 times under EXTB.b (0.31 um), so gaps under 0.31 um are now filled.
- **The loop benches broke the loop by device name.** tia_loop and tia_loop_fs moved XRF1.1, XCF1.2, XRS1.1 and XCS1.1 to the load side, and neither the split schematic (XRF1_1) nor an extraction (X0, X1, ...) has those names, so both benches exited with an error. A term MODEL~OTHER now takes every device of that model between the output and OTHER (rppd~*, cap_cmim~inn, cap_cmim~cm), which finds the same devices in both.
- **The drawn TIA's row was judged on the schematic.** With the chopper and the filter listed as cells of tia_loop in signoff/tia.toml, signoff held the row to the schematic, since those two have no layout. tools/loopgain.py now takes their netlists as loads (--loads) and the bench lists tia alone.
- **tia_step on the extraction ran past its 2 minutes.** Magic extracts each rppd segment's body as a net apart from its terminals, and signoff ties those 238 nets to ground through 1e15 Ohm. At reltol 1e-4 the transient crawled (over 120 s against 7 s on the schematic). tools/drop_shorted.py ties them through 1 GOhm instead, which leaves every capacitor as extracted, and the run took 16 s. Folding the nets away (the Schur complement of their capacitance) ran in 11 s and read the same, but it left 600 of Magic's 2,073 fF, under the half that signoff requires of an extraction.
- **Phase margin lost to the drawn wiring.** The extraction read 73.6 and 60.4 deg of differential margin at tt and fast_hot against 81.5 deg at tt on the split schematic without wire loads, and 50.8 deg of common-mode margin at fast_hot against the 50 deg row. The first-stage, diode, input and output nets carry 25 to 57 fF each, against 3 to 5 fF estimated, because every one of them runs from the transistors to the capacitor row at the top. Moving the 110 um tall CMFB sense string from between the transistors and Rf to the bottom of the block gave back 0.3 deg. Not fixed.
- **tia_step's operating point on the extraction is fragile.** With the passive rows centred at x = 45 um instead of 70 um, which gave 0.8 deg more common-mode margin at fast_hot, tia_step lost its operating point at fast_hot (a singular matrix at two nodes of the Rf string, then every gmin and source stepping failed) and ran past its 2 minutes at slow_cold. The same deck converged with the body nets tied through 1e15 Ohm but not through 1e12 or 1e9 Ohm, although those ties carry no current at DC, so the failure follows the pivot order rather than the circuit. The rows are back at 70 um, where tia_step ran at the three corners. Not fixed.
- **Planted TIA faults no longer reached the simulated netlist.** miller_without_nulling and feedback_resistor_double_length patched the schematic only, which the macro no longer simulates once the TIA is drawn. Each now patches layout/tia.tcl as well (CC1 and CC2 onto firstp and firstn; RF2 as 106 segments against 53 units of twice the length), so LVS still matches and `make netlists pex` rebuilds the extraction.
- **The drawn TIA costs a third more CPU in every whole-macro run.** Against main at commit a904072, side by side, the chop bench at tt took 132.4 s against 100.6 s and the trim bench 174.7 s against 132.8 s. The extraction holds 238 rppd segments, each a compiled r3_cmc instance, and about 1,900 capacitors. Merging each string into one rppd cut the chop run to 112.4 s (against 141.7 s) but moved the gain by 1.1 %, the lost end resistance of the inner joints. Not fixed.
- **CI took 262 CPU-minutes with the TIA's extraction in the macro.** The CI run of commit 153e5e2 on a fresh clone (three chop runs outside it shared the machine for about 20 minutes) took 262 CPU-minutes against 200, the trim runs 3.6 to 8 minutes each against 1.8 to 4.3 before. The macro's configuration now lists the TIA without its layout, so its benches simulate the TIA's schematic, and signoff/tia.toml holds the drawn TIA's differential and common-mode margins on its extraction. Not fixed: the extraction is out of the whole-macro benches until they can carry it.
- **The model bench read Rf by its name.** model_bench.py read XRF1's length, which the split schematic and the extraction lack. It now follows the rppd string from outp to inn through nets that carry nothing else and simulates it segment by segment, so each segment's end resistance counts as drawn.

## Guarded demodulator

- **Gain 3.6 % low at code 16 with Rf at 0.625 MOhm times t(16).** The settling loss that the guard removed was about 20 % of gain, not 23 %, and the static chain reads 0.964 of nominal. With the drawn core the chopped gain was -5.06 % at tt, so Rf was raised to 0.66 MOhm, which centres code 16 at tt.
- **A clock-gated guard would glitch.** An AND of clk with the chopping enable glitches for one clk-to-q delay when chopping stops. guard is the exclusive-or of a rising-edge register and a falling-edge register that copies it, so each guard edge comes from one register.
- **Residual at the end of the guard on the drawn core.** The chain step reads 0.26, 0.10 and 1.65 % of the reversal 1.125 us after the step at tt, slow_cold and fast_hot, against 0.0032, 0.016 and 0.0001 % on the schematic core with Rf at 0.63 MOhm. The static step bench also charges the output filter through the demodulator, which conducts all the time there, so it may overstate the chopped case. The trim rows hold at every corner and sample (-0.86 to +1.16 %). Not fixed; the guard_settling stretch row stays missed.
- **Residual at the end of the guard while chopping.** The chop_settle bench reads the TIA outputs at each guard end with the clk at 45 % duty and x = y = +50 mV. On the extracted core it reads 1.29, 0.99 and 1.79 % of the reversal at tt, slow_cold and fast_hot, and 0.78 % at tt on the schematic core (signoff sim at commit 5d9413a with the bench added), so most of the error is the circuit's own. Each y-chopper edge overshoots by 20 to 45 % of the reversal about 0.4 us after the edge, and the error then decays with a time constant of about 170 ns (150 ns on the schematic). The x edges are clean. By 2.3 us after the edge the error is below 0.001 %. The node that the extraction slows is the loops' common-gate bias, nba and nbb. With only their extracted capacitors added to the schematic core the bench read 1.10 % at tt, with only xa and xb 0.76 %, and with only oa and ob 0.82 %. Most of their added load is coupling to na1, xa and ca (20, 18 and 18 fF), the sources and wells of M4a, M1a and MKa, which Magic extracts as the 3/16 um gates over their own wells. The floorplan cannot remove that. Moving loop_bias between the loop arrays and the PMOS references below the cascode rows shortened the trunks but cut nba only from 102 to 97 fF and xa from 114 to 109 fF, so the layout was kept. An ideal 3 pF from nba and nbb to vdd brought the bench to 0.41 % at tt (1 pF changed nothing), which is a schematic change. The cause and the fix are in the next entry.
- **Gate charge of the loop devices kicked nba and nbb.** With zero-volt sources in series with the gates of loop A (schematic core, chop_settle deck at tt, commit be5bdfd), each y edge moved 90 fC through the gates of M1a and 88 fC the other way through those of MKa, as xa and ca (their sources) swapped by 277 mV. The two charges cancel once the loop has settled, but ca follows xa about 100 ns late, so the difference reached nba: 23 fC 0.2 us after the clk edge and 11 fC at 0.4 us. nba moved by 30 mV (43 mV on the extracted core) and relaxed with about 220 ns (250 ns extracted) through the stack diodes M4a and M3a, which carry only Ibias at 1.22 V of Vsg each. M4a's own gate took under 10 fC, and MSa's drain only its DC current. The 3/16 um units that set both the charge and the node's capacitance were sized for the square law, not for speed. Every loop device (M1 to M4, MC and MK of both loops) is now 1.5/8 um, the same W/L, so the gate charge and the capacitance fall by four at the same overdrive and current. 0.4 us after a y edge nba is now 0.3 mV from its final value (1.1 mV on the extracted core), against 19 mV before, and it relaxes with about 60 ns (95 ns extracted). chop_settle went from 1.26, 1.01 and 1.75 % at tt, slow_cold and fast_hot (signoff sim at commit be5bdfd) to 0.0029, 0.0025 and 0.0039 % (signoff sim at commit e96056d), and on the schematic core at tt (signoff sim --schematic) from 0.76 to 0.0029 %. core_nonlinearity rose from 0.056, 0.080 and 0.090 % FS to 0.062, 0.085 and 0.141 % FS, and the core's own gain error at tt moved from -5.00 to -4.90 %. The drawn core shrank from 90,926 to 63,220 um2 and passes DRC, LVS and its planted fault (signoff run signoff/tl_core.toml at commit e96056d). The chop bench at tt read 76.45 uA, 0.0126 % FS of offset, -0.051 % of untrimmed gain and 1.67 mV of ripple, against 76.39 uA, 0.0147 % FS, -0.060 % and 1.03 mV before (signoff sim, no mismatch samples, same two commits), and dcgrid read 0.026 against 0.033 % FS. The loop devices' mismatch sigma doubles. With eight mismatch samples at tt the chop bench read 0.010 to 0.029 % FS of offset, -7.5 to +3.0 % of untrimmed gain (sigma 3.2 %) and 61 to 155 mV of ripple, against 0.011 to 0.043 % FS, -4.3 to +5.0 % (sigma 3.6 %) and 22 to 286 mV before (signoff sim --samples 8, same two commits). The trim bench at fast_hot with eight samples did show a cost: the gain error after trim spread to -0.33 to +1.87 % (sigma 0.71 %) from -0.68 to +0.93 % (sigma 0.52 %), with 0.83 against 0.92 % at the nominal run (same two commits). The samples now span 2.2 % instead of 1.6 %, well inside the 5 % row. The static step bench, which also charges the filter through the demodulator, gave a mixed result: b fell from 332, 332 and 369 ns to 272, 278 and 302 ns at tt, slow_cold and fast_hot, but its residual at the guard's end rose from 0.26, 0.10 and 1.65 % to 0.41, 0.24 and 1.79 % (signoff sim step, same two commits), which suggests that the loops' overshoot had partly cancelled the filter's droop there. Units of 0.75/4 um also read 0.0029 % on the schematic core and 0.069 % FS of core nonlinearity at tt (the same deck with the sizes edited), but they would quarter the gate area again for no gain in settling, so they were not taken.
- **Ripple of 0.2 V in the mismatch samples.** The guarded demodulator leaves 1 to 6 mV of ripple at the three corners, but in the 24 mismatch samples the chop bench read 47 to 233 mV peak to peak in its last full-scale window. The likely source is the core's offset, which reverses with co and reaches the filter as a 200 kHz term; no run has confirmed it. Not fixed; the output_ripple stretch row is held at the nominal runs only.

## Phase generator and filter

- **Non-overlap gap 49.6 ns at slow_cold, at the edge of the 20 to 50 ns window.** The delay resistors were shortened from 200 to 180 kOhm, which gives 32 to 44 ns over the corners.
- **Filter pole at 30.0 kHz instead of 29.5 kHz.** The chopper's on-resistance is lower than the 5 kOhm allowed for, so each arm was lengthened to 67.5 kOhm (29.5 kHz at tt).
- **The delay inverters and three-high phase gates were the edge stops' first nodes off the rails.** Each delay path ran its RC node into a long-L inverter with 2 fF on its output, then a second inverter, before the phase gate, so two stages with a slow input and almost no output conductance sat in series. Each phase gate also stacked three PMOS (hold, input, delay) with floating nodes between them. The phase generator is now rebuilt with fewer stages. Each RC node drives its phase gate directly, a two-high NOR whose PMOS on the RC node sits below a PMOS that is already on (so the stack node stays at vdd through the slow edge) and whose NMOS on the RC node is 0.3/4 um (so the slow edge draws little crowbar current). hold gates the level-shifted input through a NAND, and two inverters buffer each phase, so neither the chopper nor the delay resistor loads the NOR's output. The delay resistors are 2 x 320 um (333 kOhm) with the same 200 fF. The rows at tt, slow_cold and fast_hot are gap 34.3, 46.9 and 24.9 ns, skew 0.085, 0.17 and 0.075 ns, edges 0.55, 0.59 and 0.56 ns, hold_phase_v 0.025, 0.019 and 0.033 V, and 0.25, 0.22 and 0.28 uA (signoff sim phase_gen at commit 6014bcf). The gap now spreads more over the corners than before (32 to 45 ns), because the NOR switches near the PMOS threshold. At the five crossings every phase_gen row holds (gap 26.9 to 42.0 ns), but the supply reads 0.34 uA at ff_passive_wcs, over the 0.3 uA share; not yet mended.
- **Stop counts before and after the rebuild.** Two fixed sets were run, one ngspice run per deck. The first has three phase generators with their chopper loads, chopped as in the macro for 276 us at the chop deck's settings (gear, reltol 5e-3, trtol 30) with the ramp breakpoints, in eight variants with the clk period lengthened by 1.7e-4 times 1 to 8. The old cell stopped in 4 of 8 (68.4, 88.4, 103.4 and 158.3 us) and the new one in none, at 41 to 62 s a run against 63 to 80 s. The second is the twenty stored whole-macro decks that stopped after a clk edge in the CI run of commit 4f0ce58, run as stored with only the phase generator replaced. With the new cell 17 ran to their end, two stopped on the supply ramp (trim fast_hot sample 3 room at 4.06 us, trim slow_cold sample 8 room at 7.83 us, at vref and in the bias block), and one stopped at 18.80 us, 49 ns after a clk edge, at vref (trim slow_cold corner); which node left the rails first there was not traced. With the ramp breakpoints added, both ramp stops ran to their end with no stop after an edge (146 s each). Runs to the end took 45 to 111 s, and the chop deck at tt that ran through before took 110 s against 128 s with the old cell.
- **The phase gate's output still left the rails as its RC node crossed mid-rail.** After the rebuild, chop at tt with eight samples stopped in 2 of 9 runs (samples 4 and 5, at 161.283 and 38.7868 us, 33 to 37 ns after a rising clk edge; signoff sim at commit 8ec8760). The preloaded watch on sample 5 put n2 of the x phase generator at 39 V with r1 at 1.65 V, after a 25 ns step. The 2/0.45 um PMOS on r1 delivers 84 uA at mid-rail, against about 1 uA from the 0.3/4 um NMOS in triode, and n2 had 2 fF, so one linearized step moved n2 by tens of volts. The PMOS on each RC node is now 0.5/4 um, as weak as the NMOS, so the NOR switches near mid-rail, and n1 and n2 each carry 20 fF of cap_cmim. With the weak PMOS below the u-gated one, the stack node had to discharge into n2 through it at each hold edge, and the watch showed it at 16 to 20 V there, so the two PMOS swap places: the RC-gated PMOS now sits at vdd. The later switching point lengthened the gap, and the delay resistors are now 2 x 100 um (104 kOhm). The phase_gen rows at tt, slow_cold and fast_hot read gap 33.1, 38.0 and 29.2 ns, skew 0.08, 0.17 and 0.065 ns, edges 0.66, 0.62 and 0.77 ns, hold_phase_v 0.045, 0.037 and 0.052 V, and 0.22, 0.19 and 0.25 uA (signoff sim phase_gen with the change on commit 8ec8760). The gap spreads less over the corners than before (29 to 38 ns against 25 to 47 ns). Chop at tt with eight samples then ran all 9 runs to their end with no repeat, in 91 to 120 s of wall time each at two runs in parallel (folder times). The unchanged cell's runs of the same set took 98 s with nothing beside them and 174 to 344 s with other simulations beside them, including the repeats of samples 4 and 5, so the two sets of times are not a clean comparison. The nominal run read 0.0120 % FS of offset, -0.067 % of untrimmed gain, 1.76 mV of ripple and 76.46 uA, against 0.0147 % FS, -0.060 %, 1.03 mV and 76.39 uA with the unchanged cell. The watch on the stored sample 5 deck cut at 39 us still shows iterates 3 to 17 V past a rail, now in the inverters after n1 and n2 (p1b, p2b) and on the stack nodes, but the deck runs to its end, and the stored sample 4 deck with the new cell also ran to its end (276 us). Long-L inverters after n1 and n2 (1.5 um) made the excursions larger on the sample 5 deck and were not kept. The trim bench has not yet been rerun with the change.

## Benches and measurement

- **Loop-gain copy broke on a port net.** The measurement put its short after the subcircuit's end and wrote a zero-ohm resistor, which became 1e-12 ohm, so the operating point never converged. The split is now joined by a zero-volt source inside the measured copy.
- **Whole-macro runs far too slow.** With a 10 ns output step ngspice also capped its internal step at 10 ns, so 20 us of the macro took 98 s. The benches now ask for 200 ns output points and let the step control refine the edges, with the trapezoidal method at the default tolerance (23 s for the same 20 us).
- **Sequencer lost clock edges under co-simulation.** With the RTL in Icarus through d_cosim, the counter froze or stepped twice within a few cx periods whenever the gear method was used. d_cosim cannot abandon a timestep, and the analog solver rejected about a fifth of its steps, so clock edges seen in rejected steps were lost. The sequencer now runs as its Yosys gate netlist in XSPICE digital primitives, which roll back with the analog solver, and every chopped bench fails its run if co stops toggling.
- **Timestep too small at vref.** Runs stopped 30 to 35 ns after a clk edge, as a chopper phase turned on: two of eight mismatch samples with the trapezoidal method at reltol 1e-3 (156 and 221 us), the typical chop run with gear at reltol 2e-3 (246 us, also with 10 pF on vref or gmin raised), and with rshunt added (106 us). Gear at reltol 1e-3 ran the typical chop bench to its end, so every whole-macro bench now uses it. The device behind it is the CMFB reference pair of the TIA, whose gates sat on the vref pin (see below).
- **Tone run stops at 971 us.** With gear at reltol 1e-3 the 1.1 ms tone run still stops with a timestep too small at vref, before its 1 ms window ends (971 us in the CI run of commit 9caad69). The tone bench now runs gear at reltol 1e-4 with xtrtol=7 and reaches 1.1 ms: at tt the 1 kHz term is +0.26 % and the 21 kHz term -0.05 % against nominal, in 25.1 CPU-minutes (signoff sim, tt). This was a simulator setting, not a circuit fix.
- **The device behind the stop at vref.** The tone deck at gear, reltol 1e-3 and xtrtol=7 (commit 0958cdd, tt, one ngspice run) stopped at 838.785 us, 33 ns after a clk edge, as the output chopper's second phase turned on, with "trouble with node vref". Through the 1 kOhm source the pin current swung by up to 59 nA at each phase edge. Two copies of the same deck were run with one group of vref's gate loads moved to an ideal 1.2 V source inside the macro. With the bias block's two gates (the reference op-amp's input and the start-up pull-up) moved, the run stopped earlier, at 216 us, again at vref. With the TIA's CMFB reference pair (XMB, XMD) moved, it ran to 1.1 ms in 9.9 minutes. The CMFB reference gates now take vref through an rppd and cap_cmim low-pass inside the TIA, so the sense pairs' common source does not kick the pin.
- **Whole-macro runs doubled in length with the guard and the drawn core.** On the chop bench at tt with reltol 1e-3 and xtrtol=7, the guard raised the Newton iterations from 83,016 to 108,730 (its hold edges double the switching events of the output chopper), and the extracted core's 144 tied-off dummies cost 36 % more time per iteration (365 s against 269 s on the schematic core). The macro's benches now simulate the extraction without its tied-off dummies (tools/drop_shorted.py), which matched the full extraction to 0.0002 % of gain. The sampled benches start at reltol 2e-3 with xtrtol=15, which took 154 s against 300 s and moved the readings by 0.009 % of gain and 0.0001 % FS of offset.
- **Timestep stops at the input pins.** With the new TIA, guard and drawn core, tone runs at reltol 1e-3 stopped with a timestep too small at xp (193.8 us), at yp with reltol 2e-3 (131.3 us), at xp with chgtol 1e-13 (428.8 us) and at vref or yp with 1 pF added on each input pin (21.3 and 31.3 us). cshunt of 1 fF changed nothing. The stops come 33 to 40 ns after a clk edge, as a chopper phase turns on. In the CI run of commit 4389f4f the tone run stopped at xp at reltol 1e-4 too (768.8 us), so the product rows are pending. The chopped benches now run down a tolerance ladder (2e-3 with xtrtol=15, then 1e-3, then 1e-4, each with xtrtol=7 after the first): a run that stops is repeated at the next rung, its log kept beside the new one. This is a simulator workaround, not a circuit fix.
- **The cause of the timestep stops.** The stops of the CI run of commit 073f0e8 were repeated from their own decks: eight chop runs that stopped at reltol 2e-3 or 1e-3 stopped again at the same time point, in 5 to 30 s for those that stop early. With `set ngdebug` every node was NaN at the stop. A preloaded library that wrapped the OSDI models' eval function and checked the floating-point invalid flag found the first NaN in psp103.osdi, from log() of a negative argument, at a Newton iterate with terminals at 156 V and -26 V (chop tt sample 6, 23.79 us). The iterates before it had already left the rails: the slow inverters of the phase generator's delay (q1, q2, at 6.1 to 6.2 V), then d2, then px1 at 42 V, after the step had grown to 8 ns 31 ns after a clk edge. Other stops started the same way in the TIA, the level shifters and the bias start-up during the supply ramp. The kit's PSP model has no Newton limiting, so an overshoot that reaches such a bias gives NaN, and the NaN stays in the solution that every retry of that time point starts from, down to the smallest step. Replacing every rppd by a linear resistor, raising abstol, a global tmax of 5 ns, KLU and the trapezoidal method each moved or removed single stops but not all (tmax 5 ns: 3 of 8 still stopped, at about twice the CPU time). Breakpoints every 5 ns for 55 ns after each clk edge and through the first 12 us (benches/include/edge_steps.spice) ran all 8 chop decks and 5 stopped trim decks to their end, at 1.7 times the CPU time of a run without them (216 s against 127 s on the chop deck at tt). The tone deck now always includes them, at reltol 2e-3. The chopped and trim benches, 27 runs each, first run without them, because about half of their runs finish without a stop and a repeat costs less than the breakpoints on every run: a stopped run is repeated with the breakpoints, then with abstol at 1e-11 as well. With abstol raised alone, 3 of 5 repeats stopped again (chop at tt, eight samples). The tolerance ladder (reltol 1e-3, then 1e-4) is gone. This is a simulator workaround. No circuit change removed the overshoots, and the model cannot be changed.
- **dcgrid readings still moving inside their window.** The bench read the demodulator node, which with the choppers static also carries the output filter's charging current through the demodulator's on-resistance, decaying with the closed filter's 2.7 us. Inside the 10 us window the readings moved by up to 1.4 mV at tt (x = -25, y = -50 mV, state 0: +0.49837 V over the window, +0.49956 V over its last 2.5 us), while the TIA outputs of the same run moved by at most 0.14 mV and their last two 2.5 us slices agreed within 0.01 mV. The chain had settled and the filter had not. The grid is now read at the TIA outputs with the demodulator's static sign (co high crosses it), and the demodulator node checks that sign at every point. nonlin_pct_fs went from 0.115, 0.177 and 0.077 % FS to 0.033, 0.045 and 0.015 % FS at tt, slow_cold and fast_hot (signoff sim at commit 5d9413a with the change, both readings from the same runs).
- **Counting the stops, and where the iterates leave the rails.** The chop bench at tt with eight mismatch samples (signoff sim at commit 5d9413a) stopped in 4 of its 9 runs: samples 1 and 5 on the supply ramp (4.38 and 4.45 us, sample 1 again at 4.10 us with the edge breakpoints), samples 4 and 6 at 128.789 and 206.287 us, 39 and 37 ns after a clk edge. The startup bench at tt, slow_cold and fast_hot stopped once, at slow_cold at 93.78 us (32 ns after a clk edge), and its repeat ran. The logs name only vref, xp or yp, because every node is NaN by then. A preloaded library that wraps the PSP model's eval and prints each instance whose terminal voltages pass a set limit named the nodes. On a deck of the three phase generators with their chopper loads and 276 us of chopping edges, run at the chop deck's settings (gear, reltol 5e-3, xtrtol=30), the first iterates off the rails were the nodes inside the three-high PMOS stacks of the phase gates (t1, s1, t2, s2 at 50 to 90 V, then ih at -3.9 kV, then NaN), at a guard edge and at clk edges, and the phase node p1 at -17 to -24 V on a 20 ns step taken from an edge's breakpoint. That deck stopped in 5 of 10 seeds at tt, 2 of 5 stopped seeds still stopped with the edge and ramp breakpoints, and a 20 fF cap_cmim on each stack node ran all 5 stopped seeds to their end. In the macro the capacitors did not help: the chop bench at tt, eight samples, on commit 5d9413a with the capacitors added, stopped in 3 of 9 runs (sample 3 at 4.47 us on the ramp, sample 4 at 261.287 us, 37 ns after a clk edge, and sample 5 at 7.18 us on the ramp), so they were not kept. In the macro's stop of sample 4 the first iterates off the rails were the slow delay inverters' outputs (q1 of the y phase generator and q2 of the output one, at 27 V) on a 57 ns step from 5 ns after the clk edge, with their RC node at 0.75 V, as in the stop traced before. On the ramp (the nominal stop of the Schmitt delay below, 4.28 us) the step had grown to 200 ns (the tran step) while the transconductors and the TIA came alive near vdd = 1.4 V, with the gm outputs moving 0.8 V in one step. The stops are not the phase generator's alone, and the repeats stay.
- **A Schmitt delay stopped more often.** The long-L delay inverters were replaced by six-transistor Schmitt inverters with the delay resistors shortened to 144 kOhm, which met every phase_gen row (gap 34.5, 41.1 and 29.2 ns at tt, slow_cold and fast_hot, skew under 0.14 ns, edges under 0.66 ns, hold_phase_v under 0.031 V, 0.21 to 0.27 uA). It stopped in all 4 seeds of the phase-generator deck, and on commit 5d9413a with the Schmitt inverters the nominal chop run at tt stopped on the supply ramp (4.28 us), which it had not done before. The Schmitt's internal PMOS node follows the slow RC node until it trips, and the step had grown to 9.5 ns there, so a hysteresis input only moves the class-A ramp inside the gate. The delay is unchanged.
- **Timestep stops on the supply ramp.** Twelve runs of the CI run of commit 4f0ce58 stopped on the ramp (4.28 to 8.23 us), and so did the chop deck with the integrator wired in (4.47 us). Each was repeated from its stored deck cut to 20 us and then run with the preloaded watch on the PSP eval. In every one the failing step was 175 to 200 ns long, the tran step, and the first iterates off the rails were in no single block: the core and then the TIA (tt samples 1 and 5 of trim and chop), the transconductors' folding node fp at 33 to 57 V or -11 V (slow_cold sample 3, fast_hot samples 6 and 7), the x and y phase generators' level shifters with the chopper gates they drive (tt sample 5, slow_cold sample 4), the output phase generator and chopper (slow_cold sample 6) and the integrator's phase generators. With both supplies on one ramp, the level-shifter latches also resolved late, near vdd = 1.5 V. No circuit change was tried, because no one block was behind the stops. The bench-side changes below were each run on the 13 decks at 20 us:
  - vdig up in 2 us ahead of the 10 us vdd ramp: 9 of 13 passed, with 25 % fewer Newton iterations. The fast_hot samples 6 and 7 still stopped at 6.78 us, in the TIA and core on a 175 ns step.
  - Both supplies in 2 us: 11 of 13 passed. In 1 us: 3 of 13 passed, and most stopped at 0.28 us.
  - Breakpoints every 200 ns from 2 to 12 us: 12 of 13 passed, and the integrator deck stopped at 4.48 us.
  - Breakpoints every 100 ns from 3 to 10 us: 13 of 13 passed, but over all 34 stored decks at 20 us chop tt sample 6 stopped at 4.57 us on a 25 ns step, with the y level shifter's node at 9.6 V.
  - Breakpoints every 50 ns from 1 to 12 us: 13 of 13 passed, at 1.35 times the iterations of the 100 ns grid over the first 20 us.

  The fixture now brings vdig up in 2 us and puts a breakpoint every 200 ns from 2 to 12 us. Over the 34 stored decks cut at 14, 17 and 20 us, all 102 runs passed the ramp, against 6, 5 and 14 stops without the change, and they took 24 to 32 % fewer Newton iterations over those first microseconds. The breakpoints add 140 to 170 timepoints to a run, but the large steps they replace had taken about 7 iterations a point. The whole chop deck at tt took 42,905 iterations against 42,695, and 108.7 against 130.7 CPU seconds, the two decks run side by side. Its offset moved from 0.0108 to 0.0118 % FS, the untrimmed gain from -0.0576 to -0.0595 %, the supply from 76.51 to 76.64 uA, and the ripple stayed at 1.52 mV. The signoff sim run of chop at tt with eight samples (commit 7c99e1b with the change) stopped in 2 of its 9 runs, none of them on the ramp, against 4 of 9 in the CI run of commit 4f0ce58. Sample 4 stopped at 98.79 us and sample 5 at 273.80 us. The repeat of sample 5 with the edge breakpoints then stopped on the ramp at 7.28 us, because those breakpoints also fall on the ramp, and the third run finished. The trim bench at tt with eight samples (signoff sim, same change) stopped in 4 of its 9 runs, in 6 of its 18 decks, none on the ramp (28.79 to 171.29 us), and sample 8's room deck needed the third run. In the CI run of commit 4f0ce58 the same 9 runs also stopped in 4, in 7 decks, 4 of them on the ramp. Its nine runs took 34.6 CPU-minutes of ngspice, 2.3 to 2.9 minutes a run without a stop and up to 7.7 with three repeats. The ramp stops are gone from both benches, but the stops after a clk edge remain and so do the repeats. The startup bench takes the same sequence, so vdd still ramps from zero in 10 us with vdig ahead of it. It has not been rerun with the change, nor have dcgrid, tones, step, chop_settle and model.
- **Two signoff sim runs of one bench collided.** They share the default output folder. Each parallel run gets its own --out folder.
- **Noise operating point fails with the class-AB TIA.** The .noise run of the static chain no longer finds its operating point at tt (gmin and source stepping fail, the transient fallback too). It gave 241 nV/rtHz before the TIA change. Not fixed.
- **Operating point failed in mismatch samples.** The transient operating point stopped with a timestep too small in most samples. Every whole-macro bench now ramps both supplies in 10 us from zero (uic), which needs no operating point and also exercises start-up.
- **CI took 256 CPU-minutes on a slower machine.** The CI run of commit a1c093d, with the same circuits, benches, repeats and figures as that of commit f14a128 (178.6 CPU-minutes), took 256.1 CPU-minutes, and that of commit 57501ce 226.4 on the same machine, because each ngspice run was about a third slower there (see README, Run times). The 200 CPU-minute budget therefore holds only on the faster machine. Not fixed: it needs a cheaper whole-macro run, the same gap that keeps the integrator and the TIA's extraction out of CI.

## Model and datasheet

- **The static step deck overstates the chopped settling residual.** With the choppers static the demodulator conducts all the time, so after the step the TIA also charges the output filter and droops (about 4.7 % of full scale at fast_hot, where the step bench reads 1.65 %). The model fits the TIA output against the drop across the demodulator from 1 us after the step and removes that droop. The residual at the end of the guard then reads -0.14 % at tt, +0.02 % at fast_hot and -0.10 % at slow_cold, and the model agrees with the transistors within 0.3 % of gain (model bench, commit 34bfdd5 of the model's branch).
- **The model's record was clocked from floating-point time.** floor(t/T) and t mod T disagreed at period boundaries, so single samples were demodulated with the wrong sign (gain 0.75 % low and 18.7 mV of ripple at tt). The chopping states and the guard now come from the integer sample index.
- **The planted model fault stopped the noise block.** With one TIA feedback resistor at twice its length (or Rx at a quarter of its length), the noise deck's operating point failed at vref and its transient fallback stopped too, so the model bench exited and its rows read "not measured". signoff does not count that as caught (the CI run of commit 7da3500 failed its faults check). The noise deck now steps its transient operating point at 2 ns (optran), which found the operating point with the fault and left the unpatched noise figures unchanged (243.78, 231.96 and 247.29 nV/rtHz). On a patched copy the model rows then read an agreement of 26 to 33 % over the three corners against the 2 % limit (commit 7151ff9, signoff sim model).
- **The model's fault can be caught only by what the model leaves out.** Every model parameter is fitted from a block simulation, so a slip inside a fitted block moves the model and the transistors together. K reads Rf from the first feedback resistor only, as its equation defines it, so the planted slip makes the two halves differ. A model that read both halves would not catch it.
- **The first datasheet plot was over 100 kB.** Antialiased lines in the DC transfer plot gave 101.7 kB. The plots are saved as 64-colour palette PNGs, 10 to 26 kB.

## Logic flow

- **The stock power grid stopped the floorplan.** A 49 um core from the default utilisation was too narrow for the TopMetal2 straps (PDN-0185). The flow uses an explicit 60 x 60 um core on a 95 x 95 um die.
- **The first timing script printed both slacks as 0.0000.** OpenSTA's worst-slack call returns seconds; the script converts with sta::time_sta_ui before printing.

## Integrating output

- **No operating point for the integrator bench.** Six phase generators' level-shifter latches left the DC solution without convergence (gmin and source stepping failed). The integ_window bench ramps both supplies in 2 us and starts from zero (uic), as the whole-macro benches do.
- **CMFB replica at 0.92 V.** The replica's triode sources were 0.5 um wide against 1.5 um in the op-amp, so the narrow-width effect broke the 1:3 ratio and the output common mode sat 0.28 V under vref (operating point at tt). The replica now has the same width at three times the length, and a 0.98 MOhm cascode resistor gives the triode cascodes 0.3 V of Vsd, which leaves 1.13 V; the rest is the tail's channel-length modulation.
- **Timestep too small at vref, 38 ns after a rising clk edge.** A 72 us integ_window deck at tt and reltol 1e-3 with ichop held stopped at 17.54 us, as a phase generator's delayed phase closed. The bench now puts breakpoints every 5 ns for 55 ns after each rising and falling clk edge, and the same deck ran to its end.
- **Gain 0.4 % low at tt, not yet mended.** Each ichop toggle swaps the op-amp's core outputs, about 0.1 pF each with the triode CMFB gates, between pavg_p and pavg_n, and the summing nodes jump by 80 to 90 mV until the loop recovers. In the 72 us deck at tt the held +1 V window read 0.9960 V with the choppers toggling and 0.9983 V with ichop held, so the toggles cost about 0.23 % and the rest comes from elsewhere.
- **Three of eight mismatch samples stopped at reltol 1e-3.** With the edge breakpoints, samples 1, 2 and 5 of integ_window at tt stopped with a timestep too small at vref, 0.6 or 40 ns after a rising edge (32.5, 55.04 and 37.5 us; signoff sim at commit f85b526). A plain resistor in place of the op-amp's vref rppd only moved the stop to tiap at 27.5 us, so the rppd is not the cause. Sample 1 ran past its stop to 40 us at reltol 1e-4, which the bench now uses.
- **The whole macro with the integrator stopped in every run.** With integ wired into the macro and the chop bench reading both outputs over 60 us windows, the chop bench at tt stopped with a timestep too small in all ten runs of two variants (nominal and four samples each, xtrtol 7 and 15, gear at reltol 5e-3), each twice: most on the supply ramp at 2.7 to 4.6 us, the rest 30 to 40 ns after a clk edge. The third try, with breakpoints after every edge and through the ramp and abstol 1e-11, got past the ramp but stopped again at 81 to 127 us, and it advanced only about 13 us of simulated time a minute. A preloaded watch on the PSP eval showed the first iterates off the rails in the integrator's bank phase generators: the inner nodes of the three-high PMOS stacks (s1 at 17 to 25 V) on the ramp, then the sampler's switches, the op-amp and the existing output chopper's phase generator after the edges. Tried: 20 fF on the stack nodes (the ramp passed in a 20 us deck at xtrtol 15, but the full runs at xtrtol 30 stopped on the ramp again, and the phase_gen bench lost its operating point at tt); 50 fF on the slow delay inverters' outputs q1 and q2 with the delay resistors cut to 140 um a segment (every phase_gen row met, gap 39.2, 46.1 and 33.5 ns, but all five chop runs still stopped, on the ramp); breakpoints through the ramp on every run (the ramp passed in all five runs, and all five stopped 26 to 41 us after an edge). None of these changes is kept. The integrator is checked on its own bench, and the macro keeps the sequencer's int_en tied low until the phase generator is redesigned for the simulator (nine instances instead of three, so the edge stops grow with it) and a chopped run with the integrator fits the CI budget.
- **The integrator cost more per timepoint than the rest of the macro.** In the chop deck at tt over the first 40 us with breakpoints after every edge and through the ramp, the integrator added 143.5 CPU-seconds to 103.2 s (run side by side) at nearly the same timepoints (12,466 against 12,454) and Newton iterations (29,410 against 28,575). Its own dynamics set no steps, so the cost was per iteration: ngspice evaluates every PSP instance at every iteration (about 5 us each, measured on a deck of 200 hv transistors), and each brings about seven equations (3,413 without the integrator, 6,613 with it). 228 of its 383 transistors sat in six RC phase generators, and 32 more were the op-amp choppers' half-size dummies. int_en now has a level shifter and driver, the other five switch sets have gate-delay non-overlap generators (20 transistors, 30 with the banks' hold), and the dummies are gone, which changed the held gain by under 0.01 % and the offset by under 0.00001 % FS at tt (signoff sim integ_window). The integrator is now 251 transistors and adds 67.8 s to the same deck (165.5 s against 97.7 s side by side, commit 1f39649), 5.4 against 11.5 ms a timepoint, and its supply dropped from 6.48 to 4.70 uA at tt.
- **A plain driver on xsign moved the held output.** xsign changes only while neither bank transfers, so its chopper was first driven from a level shifter and two inverters. integ_window at tt then read 1.89 mV peak to peak while valid (the stimulus toggles xsign through the hold), against 0.28 mV with a non-overlap generator (signoff sim on commit 7c99e1b with the change). The crossing of the polarity chopper's phases disturbs the summing nodes, so xsign keeps a generator.
- **A break of one gate delay was too short, and one corner stopped.** With minimum inverters in the generators' feedback, the break read 0.05 to 0.12 ns at tt (outgoing NMOS gate under 10 % of vdd and PMOS gate over 90 %, to the incoming phase's first crossing), and integ_window at fast_hot stopped with a timestep too small at 105.001 us, 1 ns after a clk edge. The feedback inverters are now 0.3/4 and 0.6/4 um, which gives 0.80 to 0.95 ns over the corners, and fast_hot ran to its end.
- **Capacitors on the NOR stack nodes closed the incoming phase early.** 20 fF cap_cmim on each PMOS stack node also ran fast_hot to its end, but their charge lifted the incoming phase before the outgoing one had finished (break -2.75 ns) and the bank's transfer gate to 0.40 V at the end of a track. They were not kept.
- **Every chop run with the integrator stopped in the first window with a signal.** With edge and ramp breakpoints and abstol 1e-11, the chop bench at tt and its eight samples (signoff sim on branch macroint, which is not in this repository) all stopped with a timestep too small at 85.2 to 119.0 us, in the window at x = y = +50 mV. Seven stops came 157 to 235 ns after a falling clk edge, as a bank transfers, and two came 164 and 278 ns after a rising edge, as ichop toggles. The nominal run, rerun with every node saved, shows the op-amp's fold node losing its cascode. Each transfer stepped the summing nodes by 104 mV differential, and each toggle by 9 to 95 mV, growing with pavg, because the toggle swapped the core outputs together with the CMFB triode gates on them. The input pair then drew more than the 1.35 uA of a top source into one side, so the fold node fp fell from 2.87 V to 2.1 V after each transfer and to 1.86 V after the toggle at 106.25 us, held by nothing but saturated devices. The step that failed was 110 ns long, from 164 ns after that edge, as fp came back. A preloaded watch on the PSP eval showed the top source node tp at 27 V on an early iterate, then the summing, bus and output nodes at -6 V, then NaN. Two changes in integ_ota remove the cause. The CMFB gates now sense the outputs after the output chopper, so a toggle swaps only the core's small output nodes. The tail is 1.5 uA (three units) under 1.75 uA top sources with 1 uA sinks, so a full input step still leaves 0.25 uA in each cascode. The nominal chop run at tt then ran to its end on its third try (signoff sim on the same branch with the change, 543 CPU-seconds for the whole ladder): pavg_gain_pct -0.341, pavg_mode_agree_pct 0.330, pavg_offset_pct_fs 0.0344, pavg_ripple_mv 0.450, with the analog offset 0.0076 % FS, gain -0.045 %, ripple 1.13 mV and 81.75 uA. With the CMFB change alone it also ran to its end (464 CPU-seconds; pavg gain -0.354 %, agreement 0.342 %, offset 0.0349 % FS, ripple 0.264 mV), but its stop had been a toggle. The eight samples, whose stops were mostly transfers, have not been rerun. The integrator's supply rose from 4.70 to 5.13 uA at tt.
- **The integrator's cells are the first nodes off the rails on the supply ramp.** Every chop run at tt still stops on the ramp as written (2.83 to 3.01 us) and with edge breakpoints (1.95 to 3.01 us), before and after the op-amp change, and only the third try with ramp breakpoints gets past it. In the run as written on that branch (stop at 3.019 us) the first iterate past -1 V was the reset generator's rst phase at -1.4 V (1.98 us, vdd near 0.65 V), then the samplers' track delay inverters reached 12 to 40 V from 2.18 us. On the failing 200 ns step from 3.019 us the polarity and op-amp chopper generators, the op-amp's nodes (up to kV) and the x and y phase generators (-13 to +31 V) all left the rails, and the first NaN came in a CMFB device. Near vdd = 1 V every gate in these cells sits in weak inversion with a few fF on its output, so its nodes have almost no conductance. Not mended.
- **The integrated macro still stops on the ramp, and it costs twice the CPU.** On branch macroint (not in this repository) with the fixture's vdig-first ramp, the chop bench at tt with eight samples (signoff sim on the branch) finished six of nine runs, and samples 3, 6 and 8 stopped in all three tries, the last tries at 1.78 and 1.58 us while vdig rose and at 7.32 us. Starting the fixture's 200 ns grid at zero instead of 2 us (a later commit of the branch, with the loop devices at 1.5/8 um) did not cure it: samples 3 and 6 stopped in all three tries, at 1.90 and 7.28 us, and four more needed a repeat. The first iterates off the rails on the ramp are in the integrator's generators and op-amp while vdd is under 1 V (entry above). A run without a stop took 3.4 to 3.6 minutes against 1.7 to 2.1 for the chop bench on main at tt with eight samples (two runs at a time in both), and every whole-macro bench would carry the integrator's 251 transistors, so the CI sum would reach about 300 CPU-minutes. Not fixed; the integrator stays on the branch.
- **The integrated macro does not fit CI's 200 CPU-minutes, after three attempts.** The first attempt rebuilt the integrator's switch drivers (383 to 251 transistors, entry above), and a chopped run with the integrator still took 3.4 to 3.6 minutes against 1.7 to 2.1. The second tried the simulator's settings on the first 60 us of the chop deck at tt on main, four or six decks side by side (signoff sim decks of commit d623a3c): 23.3 s as written, KLU 25.5 s, trap 25.1 s, gear at maxord 1 29.9 s, vntol 1e-5 22.0 s, abstol 1e-11 24.3 s, chgtol 1e-15 23.3 s, itl4 5 23.9 s, and reltol 1e-2 19.3 s, which eases the readings and is not taken. A largest step of 400 ns or 1 us over the whole run changed nothing on main (110 s both) and stopped the integrated run at 153.8 us. The third measured where the integrated run's time goes and what the cheapest arrangement would cost. Over the same 60 us of the integrated chop deck (branch macroint merged with main, six decks side by side) the device load took 28.9 s with the integrator, 15.5 s with its instance removed, 20.6 s with only its six switch drivers removed, and 13.5 s on main, at 9,359, 8,049, 8,075 and 7,972 Newton iterations, so each of its transistors costs about as much as one of the macro's. The whole run took 227 against 109 CPU-seconds. With the integrator in every whole-macro bench the CI sum would be about 300 CPU-minutes. With it in the chop bench alone (and a netlist without it in the others) it would be about 226, and removing every repeated run of the CI run of commit 2b3cdab would save 13.5 (the nine runs with a stop took 31.5 minutes against about 18 for runs without), so about 212. Merging the core's parallel units (44 transistors) then took 0.7 to 10 % off a Newton iteration. No arrangement that keeps the circuit whole reaches 200, so the pavg rows stay pending with the branch's figures until a whole-macro run costs much less. Not fixed.
- **Mode agreement missed in one sample.** In the same run pavg and the analog output of the same window agreed within 0.305 % at tt and 0.19 to 0.53 % over the six finished samples; sample 1 read 0.533 %, against 0.5 %, with its analog ripple at 186 mV. The earlier core read 0.22 to 0.49 % in its six finished samples (an earlier commit of the branch). The analog reading is the mean over the last cx period, while pavg holds the mean of point samples at the end of each clk period, so their difference grows with the mismatch ripple of the analog output; it has not been separated from the integrator's own gain error. Not fixed.
- **Ca read 1.0 % above 20 Cs on the first drawing of the capacitor array.** The unit capacitors matched, but the wiring added 37 fF between sumn and capp and 28 fF between sump and capn (Magic's extraction at tt, 2.03 pF of Ca), against 0.8 fF between the plates of a Cs unit. The channel's alphabetical track order put the capp and sumn tracks side by side across the array, Ca units of one side sat above each other in the middle rows, so a top plate faced the bottom plate above it, and the top-plate stubs crossed the bottom-plate tracks. The tracks now run in a given order, the sides alternate from row to row and swap between the halves (still point-symmetric), and the bottom plates go to a channel below the array while the top plates go above, which gives 0.047 % at tt and 0.053 % at fast_hot (signoff run signoff/integ_caps.toml).
- **The capacitor array had a floating substrate.** With no tap in the cell, Magic extracted the substrate under the plates as its own node (untied_substrate), coupled to every plate by up to 91 fF. A tap ring on vss now surrounds the array.
- **The first capacitor array raised the held offset to 0.096 % FS.** With the four Cs units in the centre column, the N side's two sat at the array's edges next to the dummy rows, and only the P side's two banks faced each other, so the sides' plates saw 2.5 against 4.2 fF to vss and 3 fF of cross-bank coupling on one side alone. integ_window at tt on that extraction read 0.096 % FS of offset and 0.59 mV of ripple while valid, against 0.0003 % FS and 0.21 mV on the schematic. The Cs units now sit in the middle rows beside the centre, the banks of a side on a diagonal, which gives 0.038 % FS and 0.55 mV (signoff sim integ_window, extraction of the array as committed).
