// ----------------------------------------------------------------------------
// demkap_ctrl_tb.sv   cycle-exact self-checking bench of demkap_ctrl
// ----------------------------------------------------------------------------
// Counts clock edges where the co-simulation measures times. Inputs change
// at falling edges. Each check prints "check NAME pass" or "check NAME fail"
// with what it saw, then the test prints "failures = N" and ends with
// "logic test done".

`timescale 1ns / 1ps

module demkap_ctrl_tb;

  localparam time PERIOD        = 100ns;
  localparam int  HOLD_CYCLES   = 512;
  // two synchroniser edges, then 512 hold edges, the last one driving k
  localparam int  READY_TO_CODE = 2 + HOLD_CYCLES;

  logic       clk;
  logic       rst_n;
  logic       analog_ready;
  logic       k_load;
  logic [3:0] k_code;
  logic [3:0] k;
  logic       k_clamped;

  int unsigned failures;

  demkap_ctrl dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .analog_ready (analog_ready),
    .k_load       (k_load),
    .k_code       (k_code),
    .k            (k),
    .k_clamped    (k_clamped)
  );

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  task automatic report(input string name, input bit ok, input string seen);
    if (ok) begin
      $display("check %s pass (%s)", name, seen);
    end else begin
      $display("check %s fail (%s)", name, seen);
      failures++;
    end
  endtask

  // one load set up at a falling edge, taken at the next rising edge
  task automatic load(input logic [3:0] code);
    @(negedge clk);
    k_code = code;
    k_load = 1'b1;
    @(negedge clk);
    k_load = 1'b0;
    k_code = 4'd0;
  endtask

  // rising edges until k leaves 0, counted from the current falling edge
  task automatic edges_to_code(input int limit, output int edges);
    edges = 0;
    while (k === 4'd0 && edges < limit) begin
      @(posedge clk);
      edges++;
      #1;
    end
  endtask

  function automatic logic [3:0] clamp(input logic [3:0] code);
    if (code < 4'd2) return 4'd2;
    if (code > 4'd10) return 4'd10;
    return code;
  endfunction

  initial begin
    int    edges;
    bit    ok;
    string seen;

    failures     = 0;
    rst_n        = 1'b0;
    analog_ready = 1'b0;
    k_load       = 1'b0;
    k_code       = 4'd0;

    // reset values
    repeat (3) @(negedge clk);
    report("reset_values", k === 4'd0 && k_clamped === 1'b0,
           $sformatf("k = %0d, k_clamped = %b", k, k_clamped));
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // hold length from ready, stored code 5 after it
    analog_ready = 1'b1;
    edges_to_code(READY_TO_CODE + 10, edges);
    report("hold_length", edges == READY_TO_CODE && k === 4'd5,
           $sformatf("k = %0d after %0d edges, expected 5 after %0d",
                     k, edges, READY_TO_CODE));

    // clamp at both ends, every code
    ok = 1'b1;
    seen = "";
    for (int code = 0; code < 16; code++) begin
      load(code[3:0]);
      @(negedge clk);
      if (k !== clamp(code[3:0]) ||
          k_clamped !== (code < 2 || code > 10)) begin
        ok = 1'b0;
        seen = {seen, $sformatf(", k_code %0d gave k = %0d, k_clamped = %b",
                                code, k, k_clamped)};
      end
    end
    report("clamp_every_code", ok,
           {"k_code 0 to 15 loaded after the hold", seen});

    // fall of ready mid-hold restarts the hold at the next rise
    load(4'd6);
    @(negedge clk);
    analog_ready = 1'b0;
    repeat (5) @(negedge clk);
    analog_ready = 1'b1;
    repeat (200) @(negedge clk);
    analog_ready = 1'b0;
    repeat (5) @(negedge clk);
    analog_ready = 1'b1;
    edges_to_code(READY_TO_CODE + 10, edges);
    report("ready_fall_mid_hold", edges == READY_TO_CODE && k === 4'd6,
           $sformatf("k = %0d after %0d edges, expected 6 after %0d",
                     k, edges, READY_TO_CODE));

    // load during the hold, applied at its end
    analog_ready = 1'b0;
    repeat (5) @(negedge clk);
    analog_ready = 1'b1;
    repeat (100) @(negedge clk);
    load(4'd14);
    ok = (k === 4'd0 && k_clamped === 1'b1);
    load(4'd3);
    ok = ok && k === 4'd0 && k_clamped === 1'b0;
    edges_to_code(READY_TO_CODE, edges);
    // 100 edges waited and two per load before counting
    edges += 104;
    report("load_during_hold", ok && edges == READY_TO_CODE && k === 4'd3,
           $sformatf("k = %0d after %0d edges, expected 3 after %0d",
                     k, edges, READY_TO_CODE));

    // reset mid-hold, asserted between clock edges
    analog_ready = 1'b0;
    repeat (5) @(negedge clk);
    analog_ready = 1'b1;
    repeat (100) @(negedge clk);
    load(4'd15);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    ok = (k === 4'd0 && k_clamped === 1'b0);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    edges_to_code(READY_TO_CODE + 10, edges);
    report("reset_mid_hold", ok && edges == READY_TO_CODE && k === 4'd5,
           $sformatf("k = %0d after %0d edges, expected 5 after %0d",
                     k, edges, READY_TO_CODE));

    // reset with a code driven, k at 0 before the next clock edge
    load(4'd9);
    repeat (2) @(negedge clk);
    ok = (k === 4'd9);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    report("reset_at_once", ok && k === 4'd0 && k_clamped === 1'b0,
           $sformatf("k = %0d 1 ns after reset", k));

    $display("failures = %0d", failures);
    $display("logic test done");
    $finish;
  end

endmodule
