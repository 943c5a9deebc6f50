// ----------------------------------------------------------------------------
// demkap_ctrl_reset_tb.sv   unknown outputs during and after reset
// ----------------------------------------------------------------------------
// Reset is asserted from time 0 with every input unknown. k and k_clamped
// are sampled before the first clock edge, during reset, after release,
// through one start-up hold, one acquisition with a load inside it, a pd
// pulse between clock edges and the hold after it, and around a second
// reset asserted between clock edges. Each sampled bit that is x or z counts once. The test prints
// "samples = S" and "unknown_outputs = N" and ends with "reset test done".

`timescale 1ns / 1ps

module demkap_ctrl_reset_tb;

  localparam time PERIOD         = 100ns;
  localparam int  HOLD_CYCLES    = 512;
  localparam int  ACQUIRE_CYCLES = 4096;

  logic       clk;
  logic       rst_n;
  logic       analog_ready;
  logic       k_load;
  logic [3:0] k_code;
  logic       acquire;
  logic       pd;
  logic [3:0] k;
  logic       k_clamped;

  int unsigned samples;
  int unsigned unknown_outputs;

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

  // clock, first rising edge at 50 ns
  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // one sample of every output bit
  task automatic sample();
    logic [4:0] bits;
    bits = {k, k_clamped};
    samples++;
    for (int i = 0; i < 5; i++) begin
      if (bits[i] === 1'bx || bits[i] === 1'bz) begin
        unknown_outputs++;
        $display("unknown output at %0t ns: k = %b, k_clamped = %b",
                 $time, k, k_clamped);
      end
    end
  endtask

  // samples at n falling edges, away from the rising edge
  task automatic run_cycles(input int n);
    repeat (n) begin
      @(negedge clk);
      sample();
    end
  endtask

  // one load, set up at a falling edge and held for one rising edge
  task automatic load(input logic [3:0] code);
    @(negedge clk);
    k_code = code;
    k_load = 1'b1;
    @(negedge clk);
    sample();
    k_load = 1'b0;
    k_code = 4'bxxxx;
  endtask

  initial begin
    samples         = 0;
    unknown_outputs = 0;

    // reset from time 0, every input unknown
    rst_n        = 1'b0;
    analog_ready = 1'bx;
    k_load       = 1'bx;
    k_code       = 4'bxxxx;
    acquire      = 1'bx;
    pd           = 1'bx;
    #1 sample();
    #20 sample();

    // clock runs in reset, inputs at 0, 1 and x
    run_cycles(2);
    analog_ready = 1'b1;
    k_load       = 1'b1;
    k_code       = 4'b1111;
    acquire      = 1'b1;
    pd           = 1'b1;
    run_cycles(2);
    analog_ready = 1'b0;
    k_load       = 1'bx;
    k_code       = 4'b0x1z;
    acquire      = 1'bx;
    pd           = 1'b0;
    run_cycles(2);

    // release between edges, data input left unknown while not loaded
    #(PERIOD / 4);
    rst_n        = 1'b1;
    analog_ready = 1'b0;
    k_load       = 1'b0;
    k_code       = 4'bxxxx;
    acquire      = 1'b0;
    pd           = 1'b0;
    sample();
    run_cycles(4);

    // ready, then the whole hold with loads inside and after it
    analog_ready = 1'b1;
    run_cycles(100);
    load(4'd12);
    run_cycles(HOLD_CYCLES);
    load(4'd0);
    run_cycles(4);
    load(4'd7);
    run_cycles(4);

    // acquisition with a load inside it, then its end
    @(negedge clk);
    acquire = 1'b1;
    run_cycles(1);
    acquire = 1'b0;
    run_cycles(100);
    load(4'd3);
    run_cycles(ACQUIRE_CYCLES);

    // pd pulse between clock edges, then the hold again
    @(negedge clk);
    #10 pd = 1'b1;
    #1 sample();
    #29 pd = 1'b0;
    sample();
    run_cycles(HOLD_CYCLES + 8);

    // second reset between clock edges, inputs unknown again
    #(PERIOD / 4);
    rst_n        = 1'b0;
    analog_ready = 1'bx;
    k_load       = 1'bx;
    k_code       = 4'bxxxx;
    acquire      = 1'bx;
    pd           = 1'bx;
    #1 sample();
    run_cycles(3);
    #(PERIOD / 4);
    rst_n        = 1'b1;
    analog_ready = 1'b1;
    k_load       = 1'b0;
    acquire      = 1'b0;
    pd           = 1'b0;
    run_cycles(HOLD_CYCLES + 8);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test done");
    $finish;
  end

endmodule
