// Chopper phase sequencer and trim register of the ishkar-watt multiplier.
module chop_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       chop_en,
    input  logic [1:0] chop_state,  // static {cy, cx}
    input  logic [4:0] trim_d,
    input  logic       trim_load,
    output logic       cx,
    output logic       cy,
    output logic       co,
    output logic       guard,       // demodulator hold, high while clk is high and chopping
    output logic [4:0] trim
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

endmodule
