Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again for three
more cases found by reading the plan and the specification. Each row below is a failing case that
held for the plan, the fix now in the design, and the run or test that covers it. Figures name the
run that made them. Unless named otherwise, a result is from the sign-off run of .ci/run on a
clean clone of commit 5d9fa8d, on the schematic netlists.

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
       tones at tt. b is 281 to 292 ns over the corners (stretch row missed); the chopped gain at code
       16 is -0.81, -0.73 and -1.17 % at tt, slow_cold and fast_hot. At tt the 1 kHz tone product
       is +0.26 % against nominal (product_1k row).
   * - Output filter pole moved by the 2 pF loads, so the 21 kHz term falls from 0.814 to 0.78.
     - serious
     - 9 pF across the outputs, 270 kOhm a side with the chopper on-resistance; the 21 kHz nominal is
       0.5 V times 0.814.
     - lpf_pole bench through the static demodulator with the 2 pF loads (filter_pole row): 29.5 kHz
       and 0.815 at 21 kHz at tt (signoff sim, tt). tones.p21k_err_pct at tt is -0.05 % (product_21k row).
   * - Readings over one co period keep the cx and cy offset terms, 4 % of gain with a 2 mV
       transconductor offset.
     - serious
     - A reading is the mean over whole cx periods (10 us); the reading routine refuses any other
       window.
     - tests/test_measure.py: 0.5 V plus a +/-60 mV 100 kHz square term read as 0.5000 V over 4, 8
       and 12 clk periods from each counter state; 2 and 6 clk periods refused (pytest, passes).
   * - Demodulator average read before the filter settles reads 0.8 to 1.6 % FS of false offset.
     - serious
     - Readings start at least 43 us (eight loaded filter time constants) after the last change.
     - chop bench holds each state 55 us and reads the last 10 us; the offset row at every corner
       and sample: 0.015, 0.062 and 0.0025 % FS at tt, slow_cold and fast_hot. The
       mismatch samples are not simulated in CI (pending). The check of a longer settle against the
       43 us reading at tt was not run.
   * - TIA phase margin with a 1 MOhm rppd and its end capacitance.
     - serious
     - Complementary core outputs halve Rf to about 0.69 MOhm at 0.5 um; Cf about 0.12 pF.
     - tia_loop at every corner with Rf at its drawn width, the real chopper and lpf at the outputs.
       PM 70.3 to 107.2 deg, CMFB PM 85.3 to 94.4 deg, unity crossing 4.56 to 6.88 MHz. The
       input-node capacitance is a sum of parts (about 125 fF), not a printed figure.
   * - Core supply budget at I0 = Ibias = 2 uA gives 94 uA for the macro.
     - moderate
     - I0 = 1.2 uA, Ibias = 1.6 uA, Rx = Ry = 62.5 kOhm.
     - chop.supply_ua at tt: 78.8 uA. The current of each block at the operating point is not listed
       yet.
   * - Gain-error margin after one trim used up by settling drift and the half step near code 3.
     - moderate
     - Code 16 centred by design; the trim routine fits 1/gain as a line in the code.
     - trim bench at every corner and sample; tests/test_trim.py on synthetic dies. Codes 15, 12 and 17 leave 0.28, 3.59 and -2.26 % at tt,
       slow_cold and fast_hot; mismatch samples not simulated in CI (pending).
   * - CI time with 400 standard-cell transistors in every run.
     - serious
     - The logic runs as its synthesised gates in XSPICE with kit buffers at its outputs (d_cosim
       lost clock edges on rejected timesteps); every bench sets minutes; the circuit fault aims at
       the AC loop bench.
     - CI wall time 1694 s and 81 CPU-minutes (README), with the mismatch samples of the chopped benches
       refused in CI for time (pending); tones and chop were timed at tt first.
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
