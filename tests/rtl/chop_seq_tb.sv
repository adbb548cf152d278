// Self-checking testbench of chop_seq against a cycle model, with a reset test.
`timescale 1ns / 1ps
module chop_seq_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       chop_en = 1'b0;
  logic [1:0] chop_state = 2'b00;
  logic [4:0] trim_d = 5'd0;
  logic       trim_load = 1'b0;
  logic       cx, cy, co, guard;
  logic [4:0] trim;

  chop_seq dut (.*);

  always #1250 clk = ~clk;

  // CYCLE MODEL
  logic [1:0] model_sync;
  logic       model_cx, model_cy, model_co, model_guard;
  logic [4:0] model_trim;
  integer     mismatches = 0;
  integer     reset_unknowns = 0;
  integer     checks = 0;

  task automatic model_reset;
    model_sync = 2'b00;
    {model_cx, model_cy, model_co, model_guard} = 4'b0000;
    model_trim = 5'd16;
  endtask

  task automatic model_edge;
    logic next_cx, next_cy;
    model_guard = model_sync[1] && chop_en;
    if (model_sync[1]) begin
      next_cx = chop_en ? ~model_cy : chop_state[0];
      next_cy = chop_en ? model_cx : chop_state[1];
      model_cx = next_cx;
      model_cy = next_cy;
      model_co = next_cx ^ next_cy;
      if (trim_load) model_trim = trim_d;
    end
    model_sync = {model_sync[0], 1'b1};
  endtask

  task automatic compare(input string where);
    checks++;
    if ({cx, cy, co, guard, trim} !== {model_cx, model_cy, model_co, model_guard, model_trim}) begin
      mismatches++;
      if (mismatches <= 10)
        $display("MISMATCH %s at %0t: got cx=%b cy=%b co=%b guard=%b trim=%0d, expected %b %b %b %b %0d",
                 where, $time, cx, cy, co, guard, trim, model_cx, model_cy, model_co, model_guard,
                 model_trim);
    end
  endtask

  task automatic count_unknowns;
    logic [8:0] outputs;
    outputs = {cx, cy, co, guard, trim};
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if ($isunknown(outputs[bit_index])) reset_unknowns++;
  endtask

  // one clk period: outputs are checked after each edge, inputs change after the falling edge
  task automatic cycle(input string where);
    @(posedge clk);
    model_edge();
    #100;
    compare(where);
    @(negedge clk);
    model_guard = 1'b0;
    #100;
    compare({where, ", clk low"});
  endtask

  task automatic apply_reset;
    rst_n = 1'b0;
    #10;
    model_reset();
    count_unknowns();
    compare("reset");
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  integer seed = 12345;
  integer index;

  initial begin
    // RESET WITH EVERY INPUT UNKNOWN
    chop_en = 1'bx;
    chop_state = 2'bxx;
    trim_d = 5'bxxxxx;
    trim_load = 1'bx;
    #300;
    rst_n = 1'b0;
    #10;
    count_unknowns();
    repeat (3) begin
      @(posedge clk);
      #100;
      count_unknowns();
    end
    chop_en = 1'b1;
    chop_state = 2'b00;
    trim_d = 5'd0;
    trim_load = 1'b0;
    apply_reset();

    // JOHNSON SEQUENCE
    for (index = 0; index < 12; index++) cycle("count");

    // STATIC STATES
    chop_en = 1'b0;
    for (index = 0; index < 8; index++) begin
      chop_state = index[1:0];
      cycle("static");
    end
    chop_en = 1'b1;

    // TRIM LOAD ON THE FIRST, SECOND AND THIRD EDGES AFTER RESET
    for (index = 1; index <= 3; index++) begin
      apply_reset();
      repeat (index - 1) cycle("wait");
      trim_d = 5'd28;
      trim_load = 1'b1;
      cycle("load");
      trim_load = 1'b0;
      cycle("after load");
      $display("load on edge %0d after reset: trim = %0d", index, trim);
      // the synchroniser holds the register until the third edge after rst_n rises
      if (trim !== (index < 3 ? 5'd16 : 5'd28)) mismatches++;
    end

    // RANDOM
    apply_reset();
    for (index = 0; index < 2000; index++) begin
      chop_en = ($random(seed) % 8) != 0;
      chop_state = $random(seed);
      trim_d = $random(seed);
      trim_load = ($random(seed) % 4) == 0;
      cycle("random");
      if (($random(seed) % 300) == 0) apply_reset();
    end

    $display("checks = %0d", checks);
    $display("mismatches = %0d", mismatches);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
