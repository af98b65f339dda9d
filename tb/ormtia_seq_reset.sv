// Reset test of the test sequencer: output bits that are x or z in reset or after release.
`timescale 1ns / 1ps

module ormtia_seq_reset;

  localparam real PERIOD_NS    = 20.0;   // 50 MHz
  localparam int  RESET_CYCLES = 8;      // cycles with RST_N low
  localparam int  AFTER_CYCLES = 8;      // cycles sampled after release
  localparam int  CASES        = 3;      // driven, x, toggling
  localparam int  OUT_BITS     = 15;
  localparam int  SEED         = 7;

  logic clk = 1'b0;
  logic rst_n;

  always #(PERIOD_NS / 2) clk = ~clk;

  // ONE SEQUENCER A CASE, EACH FROM POWER-UP
  logic [5:0]          agc_code [CASES];
  logic                test     [CASES];
  logic [OUT_BITS-1:0] outputs  [CASES];

  for (genvar k = 0; k < CASES; k++) begin : cases
    ormtia_seq dut (
      .CLK      (clk),
      .RST_N    (rst_n),
      .TEST     (test[k]),
      .AGC_CODE (agc_code[k]),
      .CODE     (outputs[k][5:0]),
      .TEST_EN  (outputs[k][6]),
      .DC_EN    (outputs[k][7]),
      .STEP     (outputs[k][8]),
      .STEP_ID  (outputs[k][12:9]),
      .BUSY     (outputs[k][13]),
      .DONE     (outputs[k][14])
    );
  end

  function automatic string case_name(input int k);
    case (k)
      0:       case_name = "inputs driven";
      1:       case_name = "TEST and AGC_CODE x in reset";
      default: case_name = "TEST and AGC_CODE toggling in reset";
    endcase
  endfunction

  function automatic string bit_name(input int b);
    case (b)
      14:            bit_name = "DONE";
      13:            bit_name = "BUSY";
      12, 11, 10, 9: bit_name = $sformatf("STEP_ID[%0d]", b - 9);
      8:             bit_name = "STEP";
      7:             bit_name = "DC_EN";
      6:             bit_name = "TEST_EN";
      default:       bit_name = $sformatf("CODE[%0d]", b);
    endcase
  endfunction

  // INPUTS OF EACH CASE
  int seed = SEED;

  task automatic drive(input bit in_reset);
    test[0]     = 1'b0;
    agc_code[0] = 6'd37;
    test[1]     = in_reset ? 1'bx : 1'b0;
    agc_code[1] = in_reset ? 6'bx : 6'd37;
    test[2]     = in_reset ? 1'($urandom(seed)) : 1'b0;
    agc_code[2] = 6'($urandom(seed));
  endtask

  // SAMPLES
  logic [OUT_BITS-1:0] seen [CASES];
  int samples = 0;

  // each bit compared with 0 and 1: Icarus 13's $isunknown reads 1 for every bit of
  // an array element indexed by variables
  task automatic sample();
    logic [OUT_BITS-1:0] v;
    for (int k = 0; k < CASES; k++) begin
      v = outputs[k];
      for (int b = 0; b < OUT_BITS; b++)
        if (v[b] !== 1'b0 && v[b] !== 1'b1) seen[k][b] = 1'b1;
    end
    samples++;
  endtask

  initial begin
    int total;
    for (int k = 0; k < CASES; k++) seen[k] = '0;

    rst_n = 1'b0;
    drive(1'b1);
    for (int c = 0; c < RESET_CYCLES; c++) begin
      @(negedge clk);
      sample();
      drive(1'b1);
    end

    // known inputs half a cycle before release
    drive(1'b0);
    @(negedge clk);
    rst_n = 1'b1;
    for (int c = 0; c < AFTER_CYCLES; c++) begin
      @(negedge clk);
      sample();
      drive(1'b0);
    end

    if (samples != RESET_CYCLES + AFTER_CYCLES) begin
      $display("# took %0d samples, not %0d", samples, RESET_CYCLES + AFTER_CYCLES);
      $fatal(1);
    end

    total = 0;
    for (int k = 0; k < CASES; k++) begin
      for (int b = 0; b < OUT_BITS; b++)
        if (seen[k][b]) $display("# %s: %s unknown", case_name(k), bit_name(b));
      $display("# %s: %0d output bits unknown", case_name(k), $countones(seen[k]));
      total += $countones(seen[k]);
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(PERIOD_NS * 100);
    $display("# watchdog: the test did not finish");
    $fatal(1);
  end

endmodule
