Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, again for three
more cases found by reading the plan and the specification, a third time (the nine rows before the
last five) after the first whole macro ran at every corner, and a fourth time (the last five rows)
for the integrating output and the drawn blocks. Each row below is a failing case that held for the
plan, the fix now in the design, and the run or test that covers it. Figures name the run that made
them. Unless named otherwise, a result is from the sign-off run of .ci/run on a clean clone of
commit 073f0e8, with tl_core on its extraction and the other blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - Settling loss booked as Rf Cf alone; the op-amp, transconductor loops and core mirrors add to
       the step error area b, so code 16 reads low and the model misses the transistors.
     - serious
     - Rf sized so that code 16 gives 400 /V at tt with the measured chopped gain; the TIA is biased
       from a resistor-defined current.
     - step bench prints b_ns (chain_settling_area row); chop.gain_untrimmed_pct at every corner;
       tones at tt. b is 332 to 369 ns over the corners (stretch row missed). Since the guarded
       demodulator the settling falls outside the demodulator's windows, and Rf (0.66 MOhm) centres
       code 16: the chopped gain is +0.0003, +1.09 and -0.25 % at tt, slow_cold and fast_hot.
   * - Output filter pole moved by the 2 pF loads, so the 21 kHz term falls from 0.814 to 0.78.
     - serious
     - 9 pF across the outputs, 135 kOhm a side with the chopper on-resistance, which the
       guarded demodulator conducts half of each clk period (270 kOhm mean); the 21 kHz nominal is
       0.5 V times 0.814.
     - lpf_chop bench, the filter with its demodulator switched by co under a guard wave and the
       2 pF loads (filter_pole row): 29.50 kHz at tt. The 21 kHz product row is pending (tone run stops).
   * - Readings over one co period keep the cx and cy offset terms, 4 % of gain with a 2 mV
       transconductor offset.
     - serious
     - A reading is the mean over whole cx periods (10 us); the reading routine refuses any other
       window.
     - tests/test_measure.py: 0.5 V plus a +/-60 mV 100 kHz square term read as 0.5000 V over 4, 8
       and 12 clk periods from each counter state; 2 and 6 clk periods refused (pytest, passes).
   * - Demodulator average read before the filter settles reads 0.8 to 1.6 % FS of false offset.
     - serious
     - Readings start at least 43 us (eight loaded filter time constants at tt) after the last
       change.
     - chop bench holds each state 54 us and reads the last 10 us; the offset row at every corner
       and sample: 0.012, 0.050 and 0.003 % FS at tt, slow_cold and fast_hot, and at most 0.104 %
       FS over the 24 mismatch samples. The check of a longer settle against the 43 us reading at tt
       was not run.
   * - TIA phase margin with a 1 MOhm rppd and its end capacitance.
     - serious
     - Complementary core outputs halve Rf; with the guard it is 0.66 MOhm at 0.5 um, Cf 0.12 pF.
     - tia_loop at every corner with Rf at its drawn width, the real chopper and lpf at the outputs.
       PM 67.6 to 79.0 deg, CMFB PM 60.6 to 78.9 deg, unity crossing 3.40 to 6.41 MHz. The
       input-node capacitance is a sum of parts, not a printed figure.
   * - Core supply budget at I0 = Ibias = 2 uA gives 94 uA for the macro.
     - moderate
     - I0 = 1.2 uA, Ibias = 1.6 uA, Rx = Ry = 62.5 kOhm.
     - chop.supply_ua at tt: 76.56 uA (75.1 to 77.8 uA over the samples). The TIA draws 13.48 uA
       (tia_step at tt) and the core 34.8 uA (core_dc at tt); the other blocks' currents are not
       listed.
   * - Gain-error margin after one trim used up by settling drift and the half step near code 3.
     - moderate
     - Code 16 centred by design; the trim routine fits 1/gain as a line in the code.
     - trim bench at every corner and sample; tests/test_trim.py on synthetic dies. Codes 16, 17
       and 15 leave -0.002, -0.12 and +0.97 % at tt, slow_cold and fast_hot, and the 24 mismatch
       samples stay within -0.86 to +1.16 % (codes 10 to 21).
   * - CI time with 400 standard-cell transistors in every run.
     - serious
     - The logic runs as its synthesised gates in XSPICE with kit buffers at its outputs (d_cosim
       lost clock edges on rejected timesteps); every bench sets minutes; the circuit fault aims at
       the AC loop bench.
     - See the row on the CI budget with the mismatch samples below.
   * - Core offset demodulated through co edge skew, 1.3 mV at 5 ns of skew.
     - moderate
     - Both phase edges of a chopper are turned off by the fast NMOS pull-downs of the level
       shifter, so rise and fall paths match.
     - phase_gen bench (co_edge_skew row): 0.06 ns at tt, 0.15 ns at slow_cold, 0.05 ns at fast_hot
       (signoff sim at each corner).
   * - Full scale of the core_dc row read three ways (0.25, 1 or 2 uA).
     - serious
     - FS is 0.8 uA of I1 - I2, read as (iop - ion) / 2.
     - tests/test_measure.py: a 2 nA corner bump on a synthetic grid reads 0.160 % FS, so a factor of
       2 in FS reads 0.08 or 0.32 and fails (pytest, passes).
   * - Offset read only at x = y = 0 hides each input path's own offset: 0.4 mV of x residual gives
       0.8 % FS at x = 0, y = 50 mV while the (0, 0) reading shows 0.006 %.
     - serious
     - offset_pct_fs is the largest of the (0, 0) reading and the averages of each pair of
       full-scale quadrants that differ only in the sign of x or of y.
     - tests/test_measure.py: 0.4 mV of x residual reads 0.8 % FS, and the worse path is taken with
       unequal residuals in both orders (pytest, passes).
   * - A negative offset of any size passes a row with only a maximum.
     - serious
     - offset_pct_fs is a magnitude.
     - tests/test_measure.py: a -20 mV offset reads +2.0 % FS (pytest, passes).
   * - A trim code loaded on the first or second clk edge after reset is lost to the two-stage
       synchroniser, so the die runs 14 % high.
     - moderate
     - trim_load is ignored until the third rising clk edge after rst_n rises; the pin table says
       so, and the trim bench loads over the third edge.
     - logic bench loads code 28 on the first, second and third edges: 16, 16 and 28, as the rule
       says (make logic-bench, 0 mismatches).
   * - CI budget with the mismatch samples: chop and trim run 27 times each, 500 to 800
       CPU-minutes at the first cut's run times.
     - serious
     - xtrtol in every deck with the sequencer's gates; the sampled benches start at reltol 2e-3 with
       xtrtol=15 and fall back to 1e-3 and 1e-4 after a timestep stop; the macro simulates the core's
       extraction without its tied-off dummies.
     - chop at tt with and without xtrtol=7 (commit 0958cdd and its parent): 0.0145 against
       0.0116 % FS, -0.808 against -0.844 %; trim 0.282 against 0.237 % at code 15. The samples run
       in CI. The budget is not met: the CI run of commit 073f0e8 took 3310 s and 291
       CPU-minutes, 156 of them in trim, whose runs were repeated 28 times after timestep stops.
   * - Settling drift of the gain between 27 C and the corner, +3.5 to +4.5 % of gain from
       e_settle = 23 %.
     - serious
     - Guarded demodulator: guard from chop_seq holds the output chopper open from each rising clk
       edge to the next falling one; Rf 0.66 MOhm; filter 135 kOhm a side.
     - Drift of the code-16 gain from 27 C and 3.3 V to the corner on the corner's process
       (tools/gain_drift.py, once outside CI, schematic core): +2.96 % at slow_cold and -2.67 % at
       fast_hot before the guard (commit 0958cdd), +0.58 % and +0.27 % after it (commit 6129773).
       Trim at every corner and sample: -0.86 to +1.16 %. step.residual_pct at the end of the guard
       is 0.26, 0.10 and 1.65 % at tt, slow_cold and fast_hot on the drawn core (guard_settling
       stretch row missed; 0.0032, 0.016 and 0.0001 % on the schematic core).
   * - CMFB with no loop gain at full scale: plain sense pairs steer fully at +/-0.35 to 0.5 V.
     - serious
     - Two 2 MOhm rppd resistors average the outputs onto the CM node, linear at any swing; a PMOS
       pair compares it with vref and steers the first-stage diode loads.
     - tia_loop_fs at the full-scale, code-0 operating point (0.59 to 0.71 V a side): CM loop gain
       69.7 to 71.4 dB and CM PM 59.1 to 77.4 deg over the corners. trim.tia_low_v over the samples:
       0.116 V lowest (fast_hot sample), read over whole reading windows, so it includes the
       swings at the chopping edges.
   * - Tone run stopped at vref, 35 ns after a clk edge.
     - serious
     - The CMFB reference gates take vref through 1 MOhm of rppd and 1 pF of cap_cmim.
     - Three tone runs at reltol 1e-3 of commit 0958cdd: as drawn it stopped at 838.8 us at vref;
       with the bias block's vref gates moved to an ideal source it stopped at 216 us; with the
       CMFB reference pair moved it reached 1.1 ms. Since the guard and the drawn core, runs
       stop again at xp, yp and vref: a Newton overshoot reaches a bias where the kit's PSP model
       returns NaN (found by trapping the first invalid operation in its eval). The tone deck now
       places timestep breakpoints after every clk edge; the 1.1 ms run at tt reached its end at
       reltol 2e-3 with the 1 kHz term -0.09 % and the 21 kHz term -0.14 % against nominal
       (CI deck of commit 073f0e8 with the breakpoints added, outside CI). Outside CI at commit
       bfb8bcb (signoff sim tones): slow_cold +0.96 % and -5.33 %, fast_hot -0.28 % and +5.18 %.
   * - Common centroid with single-unit devices.
     - serious
     - Every matched device of tl_core is two equal units (110 devices).
     - make layout prints every matched group's centroid offset as 0.000 um. signoff run on
       signoff/tl_core.toml: DRC clean, LVS matched, core_dc 0.056, 0.080 and 0.090 % FS on the
       extraction at tt, slow_cold and fast_hot; dcgrid 0.115, 0.177 and 0.077 % FS and chop on the
       extracted core in the macro.
   * - Current-mirror first stage and slew.
     - moderate
     - B = 2 for the first stage's swing and current; the slew comes from the class-AB drive.
     - tia_step with a 3.2 uA full-scale reversal: slew 5.9 to 6.4 V/us, peak slope 103 to 115 %
       of it; TIA supply 13.48 uA at tt (tia_supply row).
   * - Two logic models named in the plan.
     - moderate
     - The macro runs the sequencer as gates; the RTL runs in Icarus for the logic bench.
     - Every chopped bench fails its run when co stops toggling (co_running meas in chop, trim and
       tones).
   * - Output ripple of the unguarded demodulator, 0.11 to 0.18 V peak to peak at 400 kHz.
     - serious
     - Guarded demodulator, 10 mV target.
     - chop.ripple_mv in the last full-scale window (output_ripple stretch row): 0.99, 2.00 and
       5.99 mV at tt, slow_cold and fast_hot. In the 24 mismatch samples the ripple was 47 to 233
       mV, likely the core's offset demodulated to 200 kHz (not confirmed); the row is not held over
       the samples.
   * - TIA topology against the specification.
     - serious
     - Current-mirror op-amp: PMOS pair into diode NMOS loads mirrored at B = 2 onto the
       first-stage outputs with PMOS current-source loads, common-source outputs with Miller
       compensation and class-AB pull-ups.
     - tia_loop, tia_step and the chain step at every corner (figures above); TIA supply 13.48 uA at
       tt.
   * - The held pavg keeps the integrator op-amp's offset: the transferred offset alternates with
       the op-amp's choppers and sums to zero, but the summing node still sits at the offset while
       holding, about 0.48 % FS at 3 sigma of a 10 x 2 um PMOS pair.
     - serious
     - Offset-storing reset: during irst the op-amp runs in unity gain and Ca's output plates sit on
       the integrator's own common-mode node; ichop toggles 20 times a window, so the hold has the
       reset's chopper state.
     - integ_window with zero input: 0.00004 to 0.0003 % FS at the three corners (pavg_offset_block
       row at tt in CI). In the macro on branch macroint, which is not in this repository (chop at tt
       with eight samples, signoff sim) pavg_offset_pct_fs read 0.037 % FS at tt and 0.030 to 0.240 % FS over six
       samples; it is pending on main, where the integrator is not in the macro.
   * - A point sample keeps the whole settling residual: 1.65 % of a reversal left at the guard's end
       at fast_hot on the extracted core would read 3.3 % FS low.
     - serious
     - The residual was read in chopping mode: 1.29, 0.99 and 1.79 % at tt, slow_cold and fast_hot
       at 45 % duty, from the loops' common-gate bias nba and nbb. The loop devices are now 1.5/8 um
       at the same W/L, so the gate charge that each edge moves onto nba and nbb, and their
       capacitance, fall by four. Two Cs banks alternate and sample just before the next rising
       edge, where the error is below 0.001 %.
     - chop_settle bench at every corner (guard_settling_chopping row): 0.0029, 0.0025 and
       0.0039 % (signoff sim at commit e96056d); the sequencer's window in the logic bench.
       pavg_mode_agree_pct read 0.305 % at tt and 0.19 to 0.53 % over six samples on branch
       macroint, which is not in this repository; pending on main.
   * - A mode comparison against an unsettled analog output: inputs changed during a hold leave
       the analog output 2 to 8.5 % of the step short of its final value over the next window.
     - serious
     - The chop bench is to hold each state for one 60 us window with the inputs changed in its reset
       period and read the analog output over the last 10 us.
     - Run on branch macroint only, which is not in this repository (chop at tt with eight samples): each state is held
       for one 60 us window with the inputs changed in its reset period, and the agreement read
       0.305 % at tt and 0.19 to 0.53 % over six samples. The chop bench on main still holds each
       state 54 us and reads the analog output alone; the pavg rows are pending.
   * - CI time with a second set of whole-macro runs: 27 more runs of about 3 CPU-minutes.
     - serious
     - pavg is to be read by the chop bench's own runs; only integ_loop and integ_window are added.
     - With the integrator in the macro a chop run without a stop took 3.4 to 3.6 minutes against
       1.7 to 2.1 without it (branch macroint, not in this repository), and every whole-macro bench would
       carry its transistors, so the CI sum would reach about 300 CPU-minutes. It is not in the macro
       on main, and the README's run-time table gives the CI sum with integ_loop, integ_window and
       chop_settle.
   * - pavg_valid over a wrong window: a chop_en fall during a hold, a return in mid-window or a trim
       load in the third period would flag a partial or mixed window as valid.
     - serious
     - A change of int_en or chop_en, a trim load and the release of rst_n restart the window and
       drop pavg_valid on the same edge.
     - logic bench: the cycle model and a window monitor (20 transfers, an even number of chopper
       toggles in every valid window), with each event in mid-window and during a hold, and a reset
       during a hold; 0 mismatches over 10,490 checks and 88 finished windows. Five slips of the
       window logic, each applied to a copy and run once outside CI, gave 402 to 10,390 mismatches.
