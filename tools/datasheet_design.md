ishkar-watt is a four-quadrant analog multiplier hard macro for IHP SG13G2, built as the bidirectional power monitor of a power-management chip. It multiplies a shunt-sense voltage (x) by a scaled rail voltage (y) with a nominal gain of 400 /V, so full scale (FS) is a 1.0 V differential output at x = y = +50 mV. A 5-bit production trim of the core bias sets the gain once, at room temperature and 3.3 V, and the gain must then stay within the specification's +/-5 % over process, supply and temperature, at under 90 uA.

## Design

Both inputs are chopped at 100 kHz, with the y chopper a quarter period behind the x chopper. Each chopped input drives an rppd-degenerated transconductor, and a MOS square-law translinear core (tl_core) forms the product of the two currents divided by twice its bias current. A fully differential current-mirror op-amp with Miller compensation, continuous-time CMFB and rppd feedback turns the core's output current back into a voltage. The output chopper is driven by the product of the two chopping waves, a zero-mean 200 kHz square wave, so it demodulates the product while the offsets of the transconductors, the core and the TIA, and their cross term, are left at 100 and 200 kHz. An rppd and cap_cmim filter removes them.

The demodulator is guarded. It is held open from each rising clk edge to the next falling edge, while the chain settles after the chopping edge, so the filter averages settled values only. The gain is set by a ratio of rppd resistors and the reference voltage:

    Vout = K Vx Vy,   K = 8 Rf Rb / (Rx Ry Vref t(code))

where t(code) = 0.82 + 0.36 code / 31 is the trim factor, about 1.16 % a step. Reset loads code 16, which gives the nominal gain on a typical die.

| Block | Contents |
|---|---|
| gm (used for x and y) | V-I converter whose local loop forces the input across an rppd degeneration resistor |
| tl_core | output mirrors of both transconductors, two square-law translinear loops and cascoded complementary output mirrors, drawn in common centroid with dummies |
| tia | fully differential current-mirror op-amp, common-source output stages, CMFB to vref, rppd Rf and cap_cmim Cf |
| chopper (three instances) | transmission-gate commutator with half-size dummies |
| phase_gen (three instances) | level shifter from vdig to vdd and non-overlapping phase generator, the output one gated by the guard |
| bias | op-amp that forces vref across an rppd, start-up circuit and binary trim of the core bias |
| lpf | rppd in series with each output and a cap_cmim across the pair |
| chop_seq | sequencer logic (Johnson counter, static mode, guard and trim register) on vdig |

All analog devices are sg13_hv MOS.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vdig | supply | 1.08 to 1.32 V | logic supply |
| vref | input | 1.2 V | reference voltage, drives gates only |
| xp, xn | input | +/-50 mV differential at 1.65 V common mode | shunt-sense input, driven through 1 kOhm |
| yp, yn | input | +/-50 mV differential at 1.65 V common mode | scaled rail input, driven through 1 kOhm |
| outp, outn | output | 1.2 V common mode, +/-1 V differential at full scale | filtered product, for 2 pF a side |
| clk | input | vdig | 400 kHz chopping clock |
| rst_n | input | vdig | asynchronous reset, active low, released through two synchroniser stages |
| chop_en | input | vdig | chopping when high, static state when low |
| chop_state1, chop_state0 | input | vdig | static chopper state (cy, cx) while chop_en is low |
| trim_d4 to trim_d0 | input | vdig | trim code |
| trim_load | input | vdig | loads trim_d on a rising clk edge |

Every logic input except rst_n is synchronous to clk. A trim load is taken only from the third rising clk edge after rst_n rises, so the chip must hold trim_load over that edge or a later one. The output is read as the mean of outp - outn over whole 10 us periods of the x chopper, at least 43 us after the last change of input or code.

An integrating average-power output is in development. It holds the product averaged over 20 clk periods (five cx periods) on pavg_p and pavg_n, flagged by pavg_valid and enabled by int_en, and removes the moment-to-moment ripple that mismatch leaves on outp and outn. Its cells meet their block rows on the integrator alone. In a development build of the macro with the integrator wired in, the chop bench at tt read pavg within 0.305 % of the analog output of the same window, 0.037 % FS of offset and 0.46 mV of ripple while pavg_valid was high (signoff sim on a development branch that is not in this repository), and 0.19 to 0.53 % of agreement over six mismatch samples, one of them over the 0.5 % limit. That build doubles the cost of every whole-macro simulation, so the released macro does not yet carry the integrator, these pins are not yet available, and the chop bench's pavg rows stand as not measured in the tables below.

| Pin (development build) | Direction | Level | Function |
|---|---|---|---|
| int_en | input | vdig | runs the integrator when high; low holds it in reset with its op-amp off |
| pavg_p, pavg_n | output | 1.2 V common mode, +/-1 V differential at full scale | held average of the product, for 2 pF a side |
| pavg_valid | output | vdig | high while pavg holds a whole window |

| Clk periods of the 24-period window | Integrator |
|---|---|
| 0 | reset, the op-amp's offset stored on Ca |
| 1 to 20 | one transfer a period, each with the co of the period its sample came from |
| 21 to 23 | hold, pavg_valid high |

A change of int_en or chop_en, a trim load or the release of rst_n starts a fresh window and drops pavg_valid at once. The model estimates the noise of one held window at 1.46 mV rms at tt, almost all of it the chain's white noise taken by the 20 point samples (kT/C of Cs adds 0.06 mV); an estimate, from the model bench at tt (signoff sim at commit cc54b6f with the integrator model). At the crossings outside the signed-off corners the development build read pavg within 0.21 to 0.52 % of the analog output and 0.02 to 0.16 % FS of offset (crossings table, branch macroint, which is not in this repository; ff_cold_low stopped).
