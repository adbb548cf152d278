// Self-checking testbench of chop_seq against a cycle model, with a reset test.
`timescale 1ns / 1ps
module chop_seq_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       chop_en = 1'b0;
  logic [1:0] chop_state = 2'b00;
  logic [4:0] trim_d = 5'd0;
  logic       trim_load = 1'b0;
  logic       int_en = 1'b0;
  logic       cx, cy, co, guard;
  logic [4:0] trim;
  logic       trk_a, hld_a, trk_b, hld_b, xsign, ichop, irst, pavg_valid;

  chop_seq dut (.*);

  always #1250 clk = ~clk;

  // CYCLE MODEL
  logic [1:0] model_sync;
  logic       model_cx, model_cy, model_co, model_guard;
  logic [4:0] model_trim;
  logic       model_started, model_int_seen, model_chop_seen, model_active;
  integer     model_period;
  logic       model_trk_a, model_hld_a, model_trk_b, model_hld_b;
  logic       model_xsign, model_ichop, model_irst, model_valid;
  integer     mismatches = 0;
  integer     reset_unknowns = 0;
  integer     checks = 0;

  task automatic model_reset;
    model_sync = 2'b00;
    {model_cx, model_cy, model_co, model_guard} = 4'b0000;
    model_trim = 5'd16;
    {model_started, model_int_seen, model_chop_seen, model_active} = 4'b0000;
    model_period = 0;
    {model_trk_a, model_trk_b, model_xsign, model_ichop, model_valid} = 5'b00000;
    {model_hld_a, model_hld_b, model_irst} = 3'b111;
  endtask

  // the window as a period count: 0 resets, banks alternate tracking in 0 to 19, each sample moves
  // to the integrator in the clk's low half of the next period, 21 to 23 hold
  task automatic model_window_edge(input logic old_co);
    logic fresh;
    fresh = !model_started || int_en !== model_int_seen || chop_en !== model_chop_seen || trim_load;
    model_active = int_en && chop_en;
    model_period = (fresh || !model_active) ? 0 : (model_period + 1) % 24;
    model_started = 1'b1;
    model_int_seen = int_en;
    model_chop_seen = chop_en;
    model_trk_a = model_active && model_period % 2 == 0 && model_period < 20;
    model_trk_b = model_active && model_period % 2 == 1 && model_period < 20;
    model_hld_a = !model_trk_a;
    model_hld_b = !model_trk_b;
    if (model_active && model_period >= 1 && model_period <= 20) model_xsign = old_co;
    model_ichop = model_active && model_period % 2 == 1 && model_period <= 20;
    model_irst = !model_active || model_period == 0;
    model_valid = model_active && model_period >= 21;
  endtask

  task automatic model_window_low_half;
    model_hld_a = !(model_trk_a || (model_active && model_period % 2 == 1 && model_period <= 19));
    model_hld_b = !(model_trk_b || (model_active && model_period % 2 == 0 && model_period >= 2
                                    && model_period <= 20));
  endtask

  task automatic model_edge;
    logic next_cx, next_cy;
    model_guard = model_sync[1] && chop_en;
    if (model_sync[1]) begin
      model_window_edge(model_co);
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
    if ({trk_a, hld_a, trk_b, hld_b, xsign, ichop, irst, pavg_valid} !==
        {model_trk_a, model_hld_a, model_trk_b, model_hld_b, model_xsign, model_ichop, model_irst,
         model_valid}) begin
      mismatches++;
      if (mismatches <= 10)
        $display("MISMATCH %s at %0t (period %0d): got window %b%b%b%b%b%b%b%b, expected %b%b%b%b%b%b%b%b",
                 where, $time, model_period, trk_a, hld_a, trk_b, hld_b, xsign, ichop, irst, pavg_valid,
                 model_trk_a, model_hld_a, model_trk_b, model_hld_b, model_xsign, model_ichop,
                 model_irst, model_valid);
    end
  endtask

  task automatic count_unknowns;
    logic [16:0] outputs;
    outputs = {cx, cy, co, guard, trim, trk_a, hld_a, trk_b, hld_b, xsign, ichop, irst, pavg_valid};
    for (int bit_index = 0; bit_index < 17; bit_index++)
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
    model_window_low_half();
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

  // WINDOW MONITOR
  // Independent of the cycle model: every window that pavg_valid marks must hold exactly 20 transfers,
  // never two banks at once, and an even number of op-amp chopper toggles since its reset.
  integer window_transfers = 0;
  integer window_toggles = 0;
  integer windows = 0;
  logic   last_ichop = 1'b0;
  logic   last_valid = 1'b0;

  always @(posedge clk) begin
    #100;
    if (!irst && ichop !== last_ichop) window_toggles++;
    last_ichop = ichop;
    if (pavg_valid && !last_valid) begin
      windows++;
      if (window_transfers != 20 || window_toggles % 2 != 0) begin
        mismatches++;
        $display("WINDOW at %0t: %0d transfers, %0d toggles", $time, window_transfers, window_toggles);
      end
    end
    if (pavg_valid && (trk_a || trk_b || !hld_a || !hld_b)) mismatches++;
    last_valid = pavg_valid;
  end

  always @(negedge clk) begin
    #100;
    if (irst) begin
      window_transfers = 0;
      window_toggles = 0;
    end else begin
      if (!trk_a && !hld_a && !trk_b && !hld_b) mismatches++;
      if (!trk_a && !hld_a) window_transfers++;
      if (!trk_b && !hld_b) window_transfers++;
    end
  end

  task automatic run_until_valid(input string where);
    integer waited;
    waited = 0;
    while (!pavg_valid && waited < 30) begin
      cycle(where);
      waited++;
    end
    if (!pavg_valid) begin
      mismatches++;
      $display("NO WINDOW after %0d periods: %s", waited, where);
    end
  endtask

  integer seed = 12345;
  integer index;
  integer windows_directed;

  initial begin
    // RESET WITH EVERY INPUT UNKNOWN
    chop_en = 1'bx;
    int_en = 1'bx;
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
    int_en = 1'b0;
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

    // INTEGRATOR WINDOWS
    // int_en, chop_en and trim_load each changed in the middle of a window and during a hold, and a
    // reset asserted during a hold; every one must restart the window from its reset period.
    apply_reset();
    int_en = 1'b1;
    for (index = 0; index < 60; index++) cycle("windows");
    repeat (10) cycle("mid-window");
    chop_en = 1'b0;
    cycle("chop_en low mid-window");
    chop_en = 1'b1;
    repeat (10) cycle("after chop_en mid-window");
    int_en = 1'b0;
    cycle("int_en low mid-window");
    int_en = 1'b1;
    repeat (10) cycle("after int_en mid-window");
    trim_d = 5'd9;
    trim_load = 1'b1;
    cycle("trim load mid-window");
    trim_load = 1'b0;
    run_until_valid("after trim load mid-window");
    chop_en = 1'b0;
    cycle("chop_en low in a hold");
    chop_en = 1'b1;
    run_until_valid("after chop_en in a hold");
    int_en = 1'b0;
    cycle("int_en low in a hold");
    int_en = 1'b1;
    run_until_valid("after int_en in a hold");
    trim_d = 5'd21;
    trim_load = 1'b1;
    cycle("trim load in a hold");
    trim_load = 1'b0;
    run_until_valid("after trim load in a hold");
    apply_reset();
    run_until_valid("after reset in a hold");
    windows_directed = windows;
    $display("windows in the directed part = %0d", windows_directed);
    if (windows_directed < 7) mismatches++;

    // RANDOM
    apply_reset();
    for (index = 0; index < 2000; index++) begin
      chop_en = ($random(seed) % 8) != 0;
      chop_state = $random(seed);
      trim_d = $random(seed);
      trim_load = ($random(seed) % 4) == 0;
      int_en = ($random(seed) % 4) != 0;
      cycle("random");
      if (($random(seed) % 300) == 0) apply_reset();
    end

    // RANDOM, WITH RARE EVENTS SO THAT WINDOWS FINISH
    for (index = 0; index < 3000; index++) begin
      chop_en = ($random(seed) % 97) != 0;
      int_en = ($random(seed) % 89) != 0;
      chop_state = $random(seed);
      trim_d = $random(seed);
      trim_load = ($random(seed) % 83) == 0;
      cycle("random windows");
      if (($random(seed) % 500) == 0) apply_reset();
    end
    $display("windows = %0d", windows);

    $display("checks = %0d", checks);
    $display("mismatches = %0d", mismatches);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
