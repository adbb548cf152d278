# ishkar-watt

ishkar-watt is a four-quadrant analog multiplier hard macro for IHP SG13G2 with a production gain trim. It is the bidirectional power monitor of a power-management chip: it multiplies a shunt-sense voltage (x) by a scaled rail voltage (y), with a gain of 400 /V (1.0 V differential out at x = y = +50 mV), held within 5 % after one trim, at under 90 uA.

Both inputs are chopped in quadrature at 100 kHz and converted to currents by rppd-degenerated transconductors. A MOS square-law translinear core forms Ix Iy / (2 Ibias), a fully differential TIA turns it back into a voltage, and the 200 kHz product of the two chopping waves demodulates it ahead of an rppd and cap_cmim filter. The offsets of the transconductors, the core and the TIA, and their cross term, land at 100 or 200 kHz and are filtered out. The gain is a ratio of rppd resistors and the reference voltage, and a 5-bit binary trim of Ibias spans +/-18 %.

```
          cx                                    co
 xp,xn --[chopper]--[gm_x]--+                 |
                            +--[tl_core]--[tia]--[chopper]--[lpf]-- outp,outn
 yp,yn --[chopper]--[gm_y]--+      ^                          (2 pF loads)
          cy                       | Ibias (trim)
 vref ----------------------[bias]-+---- bias currents to every block
 clk, rst_n, chop_en, chop_state, trim_d, trim_load --[chop_seq]-- cx cy co trim[4:0]
                                      (kit buffers on vdig, level shifters in phase_gen and bias)
```

## Results

RESULTS_TABLE

## Getting started

On a machine with the tools below:

    make typ          # the whole macro as transistors with 10 and 11 kHz tones: 1 and 21 kHz product terms
    make test         # the project's tests (what .ci/run calls before the sign-off)

## Make targets

| Target | What it does |
|---|---|
| `make all` | netlists every xschem cell into build/spice and compiles the sequencer for d_cosim |
| `make typ` | tone bench at tt: prints p1k_err_pct and p21k_err_pct |
| `make corners`, `make mc` | chop and trim benches at tt, slow_cold and fast_hot; `mc` adds the eight mismatch samples |
| `make trim DUT=meas.csv` | trim code and predicted residual from four tester readings |
| `make test` | pytest tests of the reading, trim and loop-gain code |
| `make logic-bench` | self-checking Icarus bench and reset test of the sequencer |
| `make signoff` | `signoff run` on signoff/ishkar_watt.toml |

`make layout`, `make pex`, `make post`, `make model` and `make datasheet` are not built yet (see signoff/pending).

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with d_cosim and Icarus Verilog (ivlng), xschem, Icarus Verilog 13, GNU make.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.11 with pytest (installed by .ci/run from requirements.txt).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vdig | supply | 1.08 to 1.32 V | logic supply |
| vref | input | 1.2 V | reference, gate loads only |
| xp, xn | input | 1.65 V CM, +/-50 mV | shunt-sense input, driven through 1 kOhm |
| yp, yn | input | 1.65 V CM, +/-50 mV | scaled rail input, driven through 1 kOhm |
| outp, outn | output | 1.2 V CM, +/-1 V differential at full scale | filtered product, 2 pF per side |
| clk | input | vdig | 400 kHz chopper clock |
| rst_n | input | vdig | asynchronous reset, active low, released through a two-stage synchroniser |
| chop_en | input | vdig | 1 chops, 0 holds the static state |
| chop_state1, chop_state0 | input | vdig | static (cy, cx) while chop_en is 0 |
| trim_d4 to trim_d0, trim_load | input | vdig | trim code, loaded on a clk edge where trim_load is high |

Reset sets the trim code to 16. trim_load is ignored until the third rising clk edge after rst_n rises, because the reset is released through the two-stage synchroniser. A load on the first or second edge is lost, so the chip must hold trim_load over the third edge or later.

## Readings and trim

A reading is the mean of outp - outn over whole cx periods (10 us), taken at least 43 us (eight loaded filter time constants) after the last input or code change. The reading routine (ishkar_watt/measure.py) refuses any other window.

The trim routine (`make trim DUT=meas.csv`) takes a CSV with the header `x_mv,y_mv,code,vout_v` and exactly four readings in any order: x = +50 mV, y = +50 and -50 mV, at codes 16 and 0. It fits 1/gain as a line in the code, prints the code nearest nominal gain and its predicted residual, and refuses a truncated, garbled or incomplete file with a message and a non-zero exit.

BENCH_TIMES
