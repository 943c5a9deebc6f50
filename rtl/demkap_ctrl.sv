// ----------------------------------------------------------------------------
// demkap_ctrl.sv   select code sequencing for the demkap filter
// ----------------------------------------------------------------------------
// After synchronised ready the code is 0 for 512 cycles, then the stored
// code. A pulse on acquire drives code 2 for ACQUIRE_CYCLES cycles, then
// the stored code in one step. A fall of ready or a pd pulse returns the
// code to 0 and restarts the sequence.

`timescale 1ns / 1ps

module demkap_ctrl #(
  // cycles of code 2 after the last acquire pulse, at least 1
  parameter int ACQUIRE_CYCLES = 4096
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       analog_ready,
  input  logic       k_load,
  input  logic [3:0] k_code,
  input  logic       acquire,
  input  logic       pd,
  output logic [3:0] k,
  output logic       k_clamped
);

  localparam logic [3:0] CODE_RESET = 4'd5;
  localparam logic [3:0] CODE_MIN   = 4'd2;
  localparam logic [3:0] CODE_MAX   = 4'd10;
  localparam int         HOLD_BITS  = 9;

  logic                 ready_meta;
  logic                 ready_sync;
  logic [HOLD_BITS-1:0] hold_count;
  logic                 hold_done;
  logic [3:0]           code_stored;
  logic [3:0]           code_limited;
  logic                 code_out_of_range;

  // acquisition count
  localparam int ACQUIRE_BITS = (ACQUIRE_CYCLES > 2) ?
                                $clog2(ACQUIRE_CYCLES) : 1;
  localparam logic [ACQUIRE_BITS-1:0] ACQUIRE_LAST =
                                ACQUIRE_BITS'(ACQUIRE_CYCLES - 1);

  logic                    sequence_clear_n;
  logic                    acquire_request;
  logic                    acquiring;
  logic [ACQUIRE_BITS-1:0] acquire_count;

  // Sequence clear, from reset or power-down
  // pd is asynchronous to clk and clears the ready synchroniser, the hold
  // and the acquisition at once, so that a pulse shorter than a clock
  // period is not lost. Its release needs no synchroniser of its own. Until
  // ready_sync rises two edges later, every cleared register but ready_meta
  // has its cleared value at its input, and ready_meta is the first stage
  // of a synchroniser.
  assign sequence_clear_n = rst_n & ~pd;

  // ready synchroniser
  always_ff @(posedge clk or negedge sequence_clear_n) begin
    if (!sequence_clear_n) begin
      ready_meta <= 1'b0;
      ready_sync <= 1'b0;
    end else begin
      ready_meta <= analog_ready;
      ready_sync <= ready_meta;
    end
  end

  // code clamp
  always_comb begin
    code_out_of_range = 1'b0;
    code_limited      = k_code;
    if (k_code < CODE_MIN) begin
      code_out_of_range = 1'b1;
      code_limited      = CODE_MIN;
    end else if (k_code > CODE_MAX) begin
      code_out_of_range = 1'b1;
      code_limited      = CODE_MAX;
    end
  end

  // Stored code, kept through power-down
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_stored <= CODE_RESET;
      k_clamped   <= 1'b0;
    end else if (k_load) begin
      code_stored <= code_limited;
      k_clamped   <= code_out_of_range;
    end
  end

  // Hold code 0 for 512 cycles of synchronised ready, so that C_L charges
  // with the current-controlled current source off. A fall of ready restarts
  // the hold and ends any acquisition. An acquire pulse during the hold is
  // kept and starts acquisition at the hold's end. One while synchronised
  // ready is low is dropped. Each acquire pulse restarts the count, so code
  // 2 lasts ACQUIRE_CYCLES cycles from the last one.
  always_ff @(posedge clk or negedge sequence_clear_n) begin
    if (!sequence_clear_n) begin
      hold_count      <= '0;
      hold_done       <= 1'b0;
      acquire_request <= 1'b0;
      acquiring       <= 1'b0;
      acquire_count   <= '0;
      k               <= 4'd0;
    end else if (!ready_sync) begin
      hold_count      <= '0;
      hold_done       <= 1'b0;
      acquire_request <= 1'b0;
      acquiring       <= 1'b0;
      acquire_count   <= '0;
      k               <= 4'd0;
    end else if (!hold_done) begin
      hold_count <= hold_count + 1'b1;
      if (&hold_count) begin
        hold_done       <= 1'b1;
        acquire_request <= 1'b0;
        if (acquire || acquire_request) begin
          acquiring <= 1'b1;
          k         <= CODE_MIN;
        end else begin
          k <= code_stored;
        end
      end else if (acquire) begin
        acquire_request <= 1'b1;
      end
    end else if (acquire) begin
      acquiring     <= 1'b1;
      acquire_count <= '0;
      k             <= CODE_MIN;
    end else if (acquiring) begin
      if (acquire_count == ACQUIRE_LAST) begin
        acquiring     <= 1'b0;
        acquire_count <= '0;
        k             <= code_stored;
      end else begin
        acquire_count <= acquire_count + 1'b1;
      end
    end else begin
      k <= code_stored;
    end
  end

endmodule
