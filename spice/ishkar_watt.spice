.include build/spice/chop_seq_logic.spice

.subckt ishkar_watt vdd vss vdig vref xp xn yp yn outp outn clk rst_n chop_en chop_state1 chop_state0
+ trim_d4 trim_d3 trim_d2 trim_d1 trim_d0 trim_load

* SEQUENCER
* The RTL runs as its Yosys gate netlist in XSPICE digital primitives. d_cosim cannot abandon a
* timestep, and the analog solver rejects about a fifth of its steps here, which lost clock edges.
* Its outputs leave through kit buffers on vdig, the drive that the synthesised block has.
* The integrator is not in the macro yet (see the README), so the sequencer's int_en is tied low and
* its window outputs stay inside the logic.
alogic_in [vss trim_load trim_d4 trim_d3 trim_d2 trim_d1 trim_d0 chop_state1 chop_state0 chop_en rst_n clk]
+ [d_int_en d_trim_load d_trim_d4 d_trim_d3 d_trim_d2 d_trim_d1 d_trim_d0 d_chop_state1 d_chop_state0
+ d_chop_en d_rst_n d_clk] logic_in
xlogic d_int_en d_trim_load d_trim_d4 d_trim_d3 d_trim_d2 d_trim_d1 d_trim_d0 d_chop_state1 d_chop_state0
+ d_chop_en d_rst_n d_clk d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_guard d_co d_cy d_cx
+ d_trk_a d_hld_a d_trk_b d_hld_b d_xsign d_ichop d_irst d_pavg_valid chop_seq_logic
alogic_out [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_guard d_co d_cy d_cx]
+ [l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_guard l_co l_cy l_cx] logic_out
.model logic_in adc_bridge(in_low=0.4 in_high=0.8)
.model logic_out dac_bridge(out_low=0 out_high={vdig} t_rise=0.2n t_fall=0.2n)

xbuf_cx cx l_cx vdig vss sg13g2_buf_1
xbuf_cy cy l_cy vdig vss sg13g2_buf_1
xbuf_co co l_co vdig vss sg13g2_buf_1
xbuf_g guard l_guard vdig vss sg13g2_buf_1
xbuf_t0 trim0 l_trim0 vdig vss sg13g2_buf_1
xbuf_t1 trim1 l_trim1 vdig vss sg13g2_buf_1
xbuf_t2 trim2 l_trim2 vdig vss sg13g2_buf_1
xbuf_t3 trim3 l_trim3 vdig vss sg13g2_buf_1
xbuf_t4 trim4 l_trim4 vdig vss sg13g2_buf_1

xanalog vdd vss vdig vref xp xn yp yn outp outn cx cy co guard trim4 trim3 trim2 trim1 trim0 ishkar_watt_analog
.ends ishkar_watt

* ANALOG MACRO
* cx, cy, co, guard and trim4..0 are vdig-level logic outputs after their kit buffers.
.subckt ishkar_watt_analog vdd vss vdig vref xp xn yp yn outp outn cx cy co guard trim4 trim3 trim2 trim1 trim0

* BIAS
xbias vdd vss vdig vref trim0 trim1 trim2 trim3 trim4 ibias_a ibias_b ib_gmx ib_gmy ib_tia ib_core bias

* INPUT CHOPPERS AND TRANSCONDUCTORS
xpg_x vdd vss vdig cx vss px1 px1b px2 px2b phase_gen
xch_x vdd vss xp xn xcp xcn px1 px1b px2 px2b chopper
xgm_x vdd vss xcp xcn ib_gmx gxp gxn gm

xpg_y vdd vss vdig cy vss py1 py1b py2 py2b phase_gen
xch_y vdd vss yp yn ycp ycn py1 py1b py2 py2b chopper
xgm_y vdd vss ycp ycn ib_gmy gyp gyn gm

* CORE AND TIA
xcore vdd vss gxp gxn gyp gyn ibias_a ibias_b ib_core iop ion tl_core
xtia vdd vss iop ion tiap tian vref ib_tia tia

* DEMODULATOR AND FILTER
* guard holds both phases off from each rising clk edge to the next falling one, so the filter
* only sees the chain after it has settled.
xpg_o vdd vss vdig co guard po1 po1b po2 po2b phase_gen
xch_o vdd vss tiap tian demp demn po1 po1b po2 po2b chopper
xlpf demp demn outp outn vss lpf

* WIRE LOAD ESTIMATES
cw_gxp gxp vss 10f
cw_gxn gxn vss 10f
cw_gyp gyp vss 10f
cw_gyn gyn vss 10f
cw_iop iop vss 10f
cw_ion ion vss 10f
cw_tiap tiap vss 10f
cw_tian tian vss 10f
cw_xcp xcp vss 5f
cw_xcn xcn vss 5f
cw_ycp ycp vss 5f
cw_ycn ycn vss 5f
.ends ishkar_watt_analog
