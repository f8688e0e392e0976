`timescale 1ns / 100ps

module offset_search_reset_tb;

  localparam int HALF_PERIOD = 250;
  localparam int READY_CYCLE = 99;
  localparam int CYCLE_LIMIT = 128;
  localparam int MID_SEARCH_CYCLE = 55;
  localparam int TARGET_CODE = 100;
  localparam int REPORTED_UNKNOWNS = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic dec = 1'b0;
  logic b7, b6, b5, b4, b3, b2, b1, b0;
  logic rnd, cal, comp_en, ready;
  wire [7:0] code = {b7, b6, b5, b4, b3, b2, b1, b0};
  wire [11:0] outputs = {b7, b6, b5, b4, b3, b2, b1, b0, rnd, cal, comp_en, ready};

  offset_search dut (.*);

  always #HALF_PERIOD clk = ~clk;

  // an offset that the search nulls at a known code
  always @(posedge clk)
    dec <= #5 (comp_en === 1'b1 && !$isunknown(code) && code > TARGET_CODE);

  bit armed = 1'b0;
  int unknown_outputs = 0;
  int checks = 0;
  int failed_checks = 0;

  // every event falls on a whole nanosecond, so sampling between them sees every value
  initial begin
    #0.5;
    forever begin
      if (armed && $isunknown(outputs)) begin
        unknown_outputs++;
        if (unknown_outputs <= REPORTED_UNKNOWNS)
          $display("unknown output at %0t ns: %b", $time, outputs);
      end
      #1;
    end
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failed_checks++;
      $display("miss at %0t ns: %s", $time, what);
    end
  endtask

  task automatic assert_reset(input int width_ns, input string when);
    rst_n = 1'b0;
    armed = 1'b1;
    #1;
    check(code === 8'd128 && rnd === 1'b0 && cal === 1'b1 && comp_en === 1'b1 && ready === 1'b0,
          $sformatf("outputs %b at once after reset %s", outputs, when));
    #(width_ns - 1);
    rst_n = 1'b1;
  endtask

  // counts rising edges from the release to ready, then checks the end state
  task automatic search_completes(input string after);
    int cycle = 0;
    while (ready !== 1'b1 && cycle < CYCLE_LIMIT + 10) begin
      @(posedge clk);
      #1 cycle++;
    end
    check(cycle == READY_CYCLE, $sformatf("ready after %0d cycles %s, expected %0d", cycle, after,
                                          READY_CYCLE));
    check(code === 8'(TARGET_CODE) && rnd === 1'b1 && cal === 1'b0 && comp_en === 1'b0,
          $sformatf("end state %b %s", outputs, after));
  endtask

  initial begin
    // first assertion between edges, then again in the middle of the search
    #1237;
    assert_reset(3 * 2 * HALF_PERIOD + 137, "at power-up");
    repeat (MID_SEARCH_CYCLE) @(posedge clk);
    #37;
    check(ready === 1'b0 && cal === 1'b1 && code !== 8'd128,
          $sformatf("outputs %b, not in the middle of a search", outputs));
    assert_reset(2 * 2 * HALF_PERIOD, "in the middle of a search");
    search_completes("after a reset in the middle of a search");

    // during ready, shorter than a cycle
    repeat (10) @(posedge clk);
    #100;
    assert_reset(120, "during ready");
    search_completes("after a reset during ready");

    // during ready, released one nanosecond ahead of a rising edge
    repeat (5) @(posedge clk);
    #(2 * HALF_PERIOD - 21);
    assert_reset(20, "just before an edge");
    search_completes("after a reset released just before an edge");

    repeat (20) @(posedge clk);
    $display("checks = %0d", checks);
    $display("failed_checks = %0d", failed_checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
