// Test sequencer of the ormtia receive front end.
`timescale 1ns / 1ps

module ormtia_seq #(
  parameter int N_HOLD = 32          // cycles per half-step (640 ns at 50 MHz)
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TEST,
  input  logic [5:0] AGC_CODE,
  output logic [5:0] CODE,
  output logic       TEST_EN,
  output logic       DC_EN,
  output logic       STEP,
  output logic [3:0] STEP_ID,
  output logic       BUSY,
  output logic       DONE
);

  localparam int HOLD_W = $clog2(N_HOLD);
  localparam logic [3:0] LAST_STEP = 4'd11;

  // Reset synchroniser
  // RST_N asserts at once and is released on a clock edge, so no register sees its release
  // inside the recovery window
  logic reset_meta, reset_n;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // TEST synchroniser
  logic test_meta, test_sync, test_seen;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
      test_seen <= 1'b0;
    end else begin
      test_meta <= TEST;
      test_sync <= test_meta;
      test_seen <= test_sync;
    end
  end

  wire test_rise = test_sync & ~test_seen;

  // Sequence state
  logic              running;
  logic              finished;
  logic [3:0]        step;
  logic [HOLD_W-1:0] count;

  wire hold_end = (count == HOLD_W'(N_HOLD - 1));

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      running  <= 1'b0;
      finished <= 1'b0;
      step     <= 4'd0;
      count    <= '0;
    end else if (!test_sync) begin
      running  <= 1'b0;
      finished <= 1'b0;
      step     <= 4'd0;
      count    <= '0;
    end else if (test_rise) begin
      running  <= 1'b1;
      finished <= 1'b0;
      step     <= 4'd0;
      count    <= '0;
    end else if (running) begin
      if (hold_end) begin
        count <= '0;
        if (step == LAST_STEP) begin
          running  <= 1'b0;
          finished <= 1'b1;
        end else begin
          step <= step + 4'd1;
        end
      end else begin
        count <= count + 1'b1;
      end
    end
  end

  // Code of each group of three half-steps
  function automatic logic [5:0] step_code(input logic [3:0] s);
    case (s)
      4'd0, 4'd1, 4'd2:    step_code = 6'd8;
      4'd3, 4'd4, 4'd5:    step_code = 6'd20;
      4'd6, 4'd7, 4'd8:    step_code = 6'd32;
      default:             step_code = 6'd40;
    endcase
  endfunction

  // The middle half-step of each group carries the test current
  function automatic logic step_on(input logic [3:0] s);
    case (s)
      4'd1, 4'd4, 4'd7, 4'd10: step_on = 1'b1;
      default:                 step_on = 1'b0;
    endcase
  endfunction

  // Registered outputs
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      CODE    <= 6'd0;
      TEST_EN <= 1'b0;
      DC_EN   <= 1'b1;
      STEP    <= 1'b0;
      STEP_ID <= 4'd0;
      BUSY    <= 1'b0;
      DONE    <= 1'b0;
    end else begin
      STEP <= running & hold_end;
      if (running & hold_end)
        STEP_ID <= step;

      if (!test_sync) begin
        CODE    <= AGC_CODE;
        TEST_EN <= 1'b0;
        DC_EN   <= 1'b1;
        BUSY    <= 1'b0;
        DONE    <= 1'b0;
      end else if (running) begin
        CODE    <= step_code(step);
        TEST_EN <= step_on(step);
        DC_EN   <= 1'b0;
        BUSY    <= 1'b1;
        DONE    <= 1'b0;
      end else begin
        TEST_EN <= 1'b0;
        DC_EN   <= 1'b0;
        BUSY    <= 1'b0;
        DONE    <= finished;
      end
    end
  end

endmodule
