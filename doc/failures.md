# Design failures

Each entry is a failure met while building the macro, with its cause and the fix now in the design.

## Transconductors

- **Flipped voltage follower out of saturation at fast_hot.** The input device's drain sat at the feedback device's gate (vdd minus its Vsg) while its source followed the input, so at 3.6 V the drain rose above the source. The drain is now folded into an NMOS sink with a cascode, and a PMOS current source loads the gain node.

## Bias

- **Start-up held on.** The first pull-up (PMOS 0.3/50 um, gate at vss) ran in strong inversion at 0.6 uA and overpowered the detector, so the kick stayed on and Iref sat near 8 uA. The pull-up gate now sits on vref with L = 100 um (0.07 to 0.12 uA), against a 40-unit detector.
- **Trim currents 7 % high.** The output legs ran at 2.4 V of Vds against 0.55 V on the reference diode, in weak inversion at L = 4 um. Each output now has an NMOS cascode biased from a stacked reference.

## Translinear core

- **Nonlinearity 0.27 % FS at fast_hot.** With square loop devices (8/8 um) the 0.4 uA side of each loop sat in moderate inversion. The loop devices are now 6/16 um, which gives about 0.1 % at every corner. W/L of 0.25 was worse again, from mobility reduction.
- **Sourcing cascodes in triode at fast_hot (32 mV short).** Raising the cascode bias starved the output copies at slow_cold, so that was undone. The narrower loop devices raised the loop diode's Vsg, which restored 103 mV of margin.
- **Ibias sink short of headroom at code 31, slow_cold (54 mV).** The sinks feeding the stacks were widened from 1/4 um to 2/4 um, which gives 117 mV.

## TIA

- **Latch at power-up with both outputs at vdd.** Rf pulled the inputs up, the PMOS pair turned off and the first-stage nodes rested at vss, so the output devices never turned on. 50 nA PMOS keepers now feed the first-stage nodes.
- **Phase margin 53 deg at fast_hot.** The first 15 kOhm nulling resistor was under 1/gm of the output stage (30 kOhm), which left a right-half-plane zero near 20 MHz. It is now 45 kOhm with Cc cut from 0.5 to 0.39 pF.
- **Supply 14.2 uA, over its 14 uA share.** The NMOS bias mirror copied 8 % high from channel-length modulation at high Vds. The bias units are now L = 4 um.

- **Output railed on every chopping edge.** Each cx or cy edge flips the product, a 2.1 V differential step at the TIA output. The fixed 3 uA pull-ups could not source Rf and the filter current, so the falling side ran to the rail, the output common mode fell to 0.6 V, the inputs left the core's compliance and the chain took 5 us to recover. The chopped gain read -17.8 % at code 16. The first-stage nodes now drive the pull-up gates through 0.2 pF (class AB), biased by long triode PMOS, and Rf was raised to 0.83 MOhm with Cf scaled to keep Rf Cf, which centres the gain.

## Phase generator and filter

- **Non-overlap gap 49.6 ns at slow_cold, at the edge of the 20 to 50 ns window.** The delay resistors were shortened from 200 to 180 kOhm, which gives 32 to 44 ns over the corners.
- **Filter pole at 30.0 kHz instead of 29.5 kHz.** The chopper's on-resistance is lower than the 5 kOhm allowed for, so each arm was lengthened to 67.5 kOhm (29.5 kHz at tt).

## Benches and measurement

- **Loop-gain copy broke on a port net.** The measurement put its short after the subcircuit's end and wrote a zero-ohm resistor, which became 1e-12 ohm, so the operating point never converged. The split is now joined by a zero-volt source inside the measured copy.
- **Whole-macro runs far too slow.** With a 10 ns output step ngspice also capped its internal step at 10 ns, so 20 us of the macro took 98 s. The benches now ask for 200 ns output points and let the step control refine the edges, with the trapezoidal method at the default tolerance (23 s for the same 20 us).
- **Sequencer lost clock edges under co-simulation.** With the RTL in Icarus through d_cosim, the counter froze or stepped twice within a few cx periods whenever the gear method was used. d_cosim cannot abandon a timestep, and the analog solver rejected about a fifth of its steps, so clock edges seen in rejected steps were lost. The sequencer now runs as its Yosys gate netlist in XSPICE digital primitives, which roll back with the analog solver, and every chopped bench fails its run if co stops toggling.
- **Timestep too small at vref.** Runs stopped 30 to 35 ns after a clk edge, as a chopper phase turned on: two of eight mismatch samples with the trapezoidal method at reltol 1e-3 (156 and 221 us), the typical chop run with gear at reltol 2e-3 (246 us, also with 10 pF on vref or gmin raised), and with rshunt added (106 us). Gear at reltol 1e-3 ran the typical chop bench to its end, so every whole-macro bench now uses it. The device behind it is not found yet.
- **Tone run stops at 971 us.** With gear at reltol 1e-3 the 1.1 ms tone run still stops with a timestep too small at vref, before its 1 ms window ends (971 us in the CI run of commit 9caad69). The tone bench now runs gear at reltol 1e-4 with xtrtol=7 and reaches 1.1 ms: at tt the 1 kHz term is +0.26 % and the 21 kHz term -0.05 % against nominal, in 25.1 CPU-minutes (signoff sim, tt). This is a simulator setting, not a circuit fix; the device behind the stop is still not confirmed.
- **Noise operating point fails with the class-AB TIA.** The .noise run of the static chain no longer finds its operating point at tt (gmin and source stepping fail, the transient fallback too). It gave 241 nV/rtHz before the TIA change. Not fixed.
- **Operating point failed in mismatch samples.** The transient operating point stopped with a timestep too small in most samples. Every whole-macro bench now ramps both supplies in 10 us from zero (uic), which needs no operating point and also exercises start-up.
