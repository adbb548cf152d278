// Chopper phase sequencer, trim register and integrator window of the ishkar-watt multiplier.
module chop_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       chop_en,
    input  logic [1:0] chop_state,  // static {cy, cx}
    input  logic [4:0] trim_d,
    input  logic       trim_load,
    input  logic       int_en,
    output logic       cx,
    output logic       cy,
    output logic       co,
    output logic       guard,       // demodulator hold, high while clk is high and chopping
    output logic [4:0] trim,
    output logic       trk_a,       // sampling bank A tracks the TIA outputs
    output logic       hld_a,       // bank A neither tracks nor transfers
    output logic       trk_b,
    output logic       hld_b,
    output logic       xsign,       // sign of the sample being transferred
    output logic       ichop,       // integrator op-amp chopper state
    output logic       irst,        // integrator reset, offset stored
    output logic       pavg_valid
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  logic run;
  assign run = reset_sync[1];

  // JOHNSON COUNTER AND STATIC MODE
  logic cx_next, cy_next;
  always_comb begin
    if (chop_en) begin
      cx_next = ~cy;
      cy_next = cx;
    end else begin
      cx_next = chop_state[0];
      cy_next = chop_state[1];
    end
  end

  // co is registered from the next state so that it never glitches between cx and cy edges.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cx <= 1'b0;
      cy <= 1'b0;
      co <= 1'b0;
    end else if (run) begin
      cx <= cx_next;
      cy <= cy_next;
      co <= cx_next ^ cy_next;
    end

  // DEMODULATOR GUARD
  // guard is the exclusive-or of a rising-edge and a falling-edge register, never a gate on clk, so
  // every edge of it comes from one register and the gate netlist cannot glitch on a clk edge.
  logic guard_rise, guard_fall;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)              guard_rise <= 1'b0;
    else if (run && chop_en) guard_rise <= ~guard_fall;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) guard_fall <= 1'b0;
    else        guard_fall <= guard_rise;

  assign guard = guard_rise ^ guard_fall;

  // TRIM REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                trim <= 5'd16;
    else if (run && trim_load) trim <= trim_d;

  // INTEGRATOR WINDOW
  // 24 clk periods: period 0 resets the integrator, banks A and B alternate tracking through periods 0
  // to 19, each sample is transferred in the clk's low half of the next period, and periods 21 to 23
  // hold the result with pavg_valid high.
  localparam int LAST_PERIOD = 23;
  localparam int LAST_TRACK = 19;
  localparam int LAST_TRANSFER = 20;
  localparam int FIRST_VALID = 21;

  logic [4:0] period;
  logic       started, int_en_seen, chop_en_seen, active;
  logic       restart, active_next;
  logic [4:0] period_next;

  // A change of int_en or chop_en, a trim load or the release of rst_n starts a fresh window.
  assign restart = !started || int_en != int_en_seen || chop_en != chop_en_seen || trim_load;
  assign active_next = int_en && chop_en;
  assign period_next = (restart || !active_next || period == LAST_PERIOD) ? 5'd0 : period + 5'd1;
  // xsign moves only before a transfer, so its chopper stays still while pavg holds
  logic transfer_next;
  assign transfer_next = active_next && period_next >= 1 && period_next <= LAST_TRANSFER;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      period       <= 5'd0;
      started      <= 1'b0;
      int_en_seen  <= 1'b0;
      chop_en_seen <= 1'b0;
      active       <= 1'b0;
    end else if (run) begin
      period       <= period_next;
      started      <= 1'b1;
      int_en_seen  <= int_en;
      chop_en_seen <= chop_en;
      active       <= active_next;
    end

  // rising-edge outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trk_a      <= 1'b0;
      trk_b      <= 1'b0;
      xsign      <= 1'b0;
      ichop      <= 1'b0;
      irst       <= 1'b1;
      pavg_valid <= 1'b0;
    end else if (run) begin
      trk_a      <= active_next && !period_next[0] && period_next <= LAST_TRACK;
      trk_b      <= active_next && period_next[0] && period_next <= LAST_TRACK;
      xsign      <= transfer_next ? co : xsign;
      ichop      <= active_next && period_next[0] && period_next <= LAST_TRANSFER;
      irst       <= !active_next || period_next == 5'd0;
      pavg_valid <= active_next && period_next >= FIRST_VALID;
    end

  // Each bank's hold is high except while it tracks or transfers, so it changes on both clk edges. Like
  // guard, it is the exclusive-or of a rising-edge and a falling-edge register, so no gate glitches it.
  logic hold_a_rise, hold_a_fall, hold_b_rise, hold_b_fall;
  logic transfer_a, transfer_b;
  assign transfer_a = active && period[0] && period >= 1 && period <= LAST_TRANSFER;
  assign transfer_b = active && !period[0] && period >= 1 && period <= LAST_TRANSFER;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hold_a_rise <= 1'b1;
      hold_b_rise <= 1'b1;
    end else if (run) begin
      hold_a_rise <= !(active_next && !period_next[0] && period_next <= LAST_TRACK) ^ hold_a_fall;
      hold_b_rise <= !(active_next && period_next[0] && period_next <= LAST_TRACK) ^ hold_b_fall;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      hold_a_fall <= 1'b0;
      hold_b_fall <= 1'b0;
    end else begin
      hold_a_fall <= !(trk_a || transfer_a) ^ hold_a_rise;
      hold_b_fall <= !(trk_b || transfer_b) ^ hold_b_rise;
    end

  assign hld_a = hold_a_rise ^ hold_a_fall;
  assign hld_b = hold_b_rise ^ hold_b_fall;

endmodule
