// ----------------------------------------------------------------------------
// demkap_ctrl_tb.sv   cycle-exact self-checking bench of demkap_ctrl
// ----------------------------------------------------------------------------
// Counts clock edges where the co-simulation measures times. Inputs change
// at falling edges, except pd, whose pulses lie between two rising edges.
// The module keeps its default acquisition count of 4096 cycles. Each check prints "check NAME pass" or "check NAME fail"
// with what it saw, then the test prints "failures = N" and ends with
// "logic test done".

`timescale 1ns / 1ps

module demkap_ctrl_tb;

  localparam time PERIOD         = 100ns;
  localparam int  HOLD_CYCLES    = 512;
  // two synchroniser edges, then 512 hold edges, the last one driving k
  localparam int  READY_TO_CODE  = 2 + HOLD_CYCLES;
  // the module's default, which this bench keeps
  localparam int  ACQUIRE_CYCLES = 4096;
  // a pd pulse inside one clock period, shorter than the synchroniser
  localparam time PD_SHORT       = 30ns;

  logic       clk;
  logic       rst_n;
  logic       analog_ready;
  logic       k_load;
  logic [3:0] k_code;
  logic       acquire;
  logic       pd;
  logic [3:0] k;
  logic       k_clamped;

  int unsigned failures;

  demkap_ctrl dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .analog_ready (analog_ready),
    .k_load       (k_load),
    .k_code       (k_code),
    .acquire      (acquire),
    .pd           (pd),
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

  // rising edges while k holds one code, counted from the current falling edge
  task automatic edges_while(input logic [3:0] code, input int limit,
                             output int edges);
    edges = 0;
    while (k === code && edges < limit) begin
      @(posedge clk);
      edges++;
      #1;
    end
  endtask

  // acquire high for n rising edges, set up at a falling edge
  task automatic acquire_pulse(input int cycles);
    @(negedge clk);
    acquire = 1'b1;
    repeat (cycles) @(negedge clk);
    acquire = 1'b0;
  endtask

  // pd pulse between two rising edges, from 10 ns after a falling edge
  task automatic pd_pulse(input time width, output logic [3:0] k_during);
    @(negedge clk);
    #10;
    pd = 1'b1;
    #1;
    k_during = k;
    #(width - 1);
    pd = 1'b0;
  endtask

  // ready low for five cycles, then high
  task automatic ready_restart();
    @(negedge clk);
    analog_ready = 1'b0;
    repeat (5) @(negedge clk);
    analog_ready = 1'b1;
  endtask

  function automatic logic [3:0] clamp(input logic [3:0] code);
    if (code < 4'd2) return 4'd2;
    if (code > 4'd10) return 4'd10;
    return code;
  endfunction

  initial begin
    int         edges;
    int         more;
    bit         ok;
    string      seen;
    logic [3:0] k_during;

    failures     = 0;
    rst_n        = 1'b0;
    analog_ready = 1'b0;
    k_load       = 1'b0;
    k_code       = 4'd0;
    acquire      = 1'b1;
    pd           = 1'b1;

    // reset values, acquire and pd high
    repeat (3) @(negedge clk);
    report("reset_values", k === 4'd0 && k_clamped === 1'b0,
           $sformatf("k = %0d, k_clamped = %b", k, k_clamped));
    acquire = 1'b0;
    pd      = 1'b0;
    repeat (2) @(negedge clk);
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

    // acquisition from the stored code, code 2 for the whole count
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    edges_to_code(READY_TO_CODE + 10, edges);
    ok = (edges == READY_TO_CODE && k === 4'd5);
    load(4'd7);
    @(negedge clk);
    ok = ok && k === 4'd7;
    acquire_pulse(1);
    ok = ok && k === 4'd2;
    edges_while(4'd2, ACQUIRE_CYCLES + 10, edges);
    report("acquire_sequence", ok && edges == ACQUIRE_CYCLES && k === 4'd7,
           $sformatf({"k = 2 for %0d edges, then %0d, ",
                      "expected %0d edges, then 7"},
                     edges, k, ACQUIRE_CYCLES));

    // acquire held three cycles, counted from its last edge
    acquire_pulse(3);
    ok = (k === 4'd2);
    edges_while(4'd2, ACQUIRE_CYCLES + 10, edges);
    report("acquire_held", ok && edges == ACQUIRE_CYCLES && k === 4'd7,
           $sformatf({"k = 2 for %0d edges after the last acquire edge, ",
                      "then %0d, expected %0d, then 7"},
                     edges, k, ACQUIRE_CYCLES));

    // a second pulse during acquisition restarts the count
    acquire_pulse(1);
    repeat (1000) @(negedge clk);
    ok = (k === 4'd2);
    acquire_pulse(1);
    edges_while(4'd2, ACQUIRE_CYCLES + 10, edges);
    report("acquire_restart", ok && edges == ACQUIRE_CYCLES && k === 4'd7,
           $sformatf({"k = 2 for %0d edges after the second pulse, ",
                      "then %0d, expected %0d, then 7"},
                     edges, k, ACQUIRE_CYCLES));

    // load during acquisition, stored at once and applied at its end
    acquire_pulse(1);
    repeat (100) @(negedge clk);
    load(4'd14);
    ok = (k === 4'd2 && k_clamped === 1'b1);
    edges_while(4'd2, ACQUIRE_CYCLES + 10, edges);
    // 100 edges waited and two for the load before counting
    edges += 102;
    report("load_during_acquire",
           ok && edges == ACQUIRE_CYCLES && k === 4'd10 && k_clamped === 1'b1,
           $sformatf({"k = 2 for %0d edges, then %0d, k_clamped = %b, ",
                      "expected %0d edges, then 10, k_clamped 1"},
                     edges, k, k_clamped, ACQUIRE_CYCLES));

    // request during the hold, acquisition from the hold's end
    load(4'd6);
    ready_restart();
    repeat (100) @(negedge clk);
    acquire_pulse(1);
    ok = (k === 4'd0);
    edges_to_code(READY_TO_CODE, edges);
    // 100 edges waited and two for the pulse before counting
    edges += 102;
    ok = ok && edges == READY_TO_CODE && k === 4'd2;
    edges_while(4'd2, ACQUIRE_CYCLES + 10, more);
    report("acquire_in_hold", ok && more == ACQUIRE_CYCLES && k === 4'd6,
           $sformatf({"k = 2 after %0d edges of ready, for %0d edges, ",
                      "then %0d, expected 2 after %0d, for %0d, then 6"},
                     edges, more, k, READY_TO_CODE, ACQUIRE_CYCLES));

    // request while synchronised ready is low, dropped
    @(negedge clk);
    analog_ready = 1'b0;
    repeat (5) @(negedge clk);
    acquire_pulse(1);
    repeat (5) @(negedge clk);
    analog_ready = 1'b1;
    edges_to_code(READY_TO_CODE + 10, edges);
    edges_while(4'd6, 100, more);
    report("acquire_dropped_not_ready",
           edges == READY_TO_CODE && more == 100 && k === 4'd6,
           $sformatf({"k = %0d after %0d edges of ready, held %0d edges, ",
                      "expected 6 after %0d, held 100"},
                     k, edges, more, READY_TO_CODE));

    // fall of ready during acquisition, back to 0, then the stored code
    acquire_pulse(1);
    repeat (200) @(negedge clk);
    ok = (k === 4'd2);
    analog_ready = 1'b0;
    edges = 0;
    while (k !== 4'd0 && edges < 10) begin
      @(posedge clk);
      edges++;
      #1;
    end
    ok = ok && edges == 3;
    repeat (5) @(negedge clk);
    analog_ready = 1'b1;
    edges_to_code(READY_TO_CODE + 10, more);
    report("ready_fall_in_acquire", ok && more == READY_TO_CODE && k === 4'd6,
           $sformatf({"k = 0 %0d edges after the fall, %0d after %0d ",
                      "edges of ready, expected 0 after 3, 6 after %0d"},
                     edges, k, more, READY_TO_CODE));

    // pd pulse shorter than the synchroniser, k 0 at once, sequence again
    load(4'd9);
    @(negedge clk);
    ok = (k === 4'd9);
    pd_pulse(PD_SHORT, k_during);
    edges_to_code(READY_TO_CODE + 10, edges);
    report("pd_short_pulse",
           ok && k_during === 4'd0 && edges == READY_TO_CODE && k === 4'd9,
           $sformatf({"k = %0d 1 ns into a %0d ns pulse, %0d after %0d ",
                      "edges, expected 0, then 9 after %0d"},
                     k_during, PD_SHORT, k, edges, READY_TO_CODE));

    // pd pulse during acquisition ends it
    acquire_pulse(1);
    repeat (200) @(negedge clk);
    ok = (k === 4'd2);
    pd_pulse(PD_SHORT, k_during);
    edges_to_code(READY_TO_CODE + 10, edges);
    report("pd_in_acquire",
           ok && k_during === 4'd0 && edges == READY_TO_CODE && k === 4'd9,
           $sformatf({"k = %0d in the pulse, %0d after %0d edges, ",
                      "expected 0, then 9 after %0d"},
                     k_during, k, edges, READY_TO_CODE));

    // pd pulse during the hold restarts it and drops a request
    ready_restart();
    repeat (100) @(negedge clk);
    acquire_pulse(1);
    repeat (200) @(negedge clk);
    pd_pulse(PD_SHORT, k_during);
    edges_to_code(READY_TO_CODE + 10, edges);
    report("pd_in_hold", edges == READY_TO_CODE && k === 4'd9,
           $sformatf("k = %0d after %0d edges, expected 9 after %0d",
                     k, edges, READY_TO_CODE));

    // pd held over a hold's length, load inside it applied after
    @(negedge clk);
    #10;
    pd = 1'b1;
    ok = 1'b1;
    for (int cycle = 0; cycle < HOLD_CYCLES + 100; cycle++) begin
      @(negedge clk);
      ok = ok && k === 4'd0;
    end
    load(4'd4);
    ok = ok && k === 4'd0 && k_clamped === 1'b0;
    @(negedge clk);
    #10;
    pd = 1'b0;
    edges_to_code(READY_TO_CODE + 10, edges);
    report("pd_held", ok && edges == READY_TO_CODE && k === 4'd4,
           $sformatf({"k = %0d after %0d edges from release, ",
                      "expected 0 through pd, then 4 after %0d"},
                     k, edges, READY_TO_CODE));

    $display("failures = %0d", failures);
    $display("logic test done");
    $finish;
  end

endmodule
