// Test sequencer with a checker that counts every output differing from its prediction.
`timescale 1ns / 1ps

module ormtia_seq_check #(
  parameter int N_HOLD = 32          // cycles per half-step, as the sequencer's
) (
  input  logic [8:0]  pins_in,       // {AGC_CODE[5:0], TEST, RST_N, CLK}
  output logic [30:0] pins_out       // {FAILURES[15:0], DONE, BUSY, STEP_ID[3:0], STEP, DC_EN, TEST_EN, CODE[5:0]}
);

  // PORTS
  wire       clk      = pins_in[0];
  wire       rst_n    = pins_in[1];
  wire       test     = pins_in[2];
  wire [5:0] agc_code = pins_in[8:3];

  logic [5:0] code;
  logic       test_en, dc_en, step, busy, done;
  logic [3:0] step_id;
  logic [15:0] failures;

  assign pins_out = {failures, done, busy, step_id, step, dc_en, test_en, code};

  ormtia_seq #(.N_HOLD(N_HOLD)) dut (
    .CLK      (clk),
    .RST_N    (rst_n),
    .TEST     (test),
    .AGC_CODE (agc_code),
    .CODE     (code),
    .TEST_EN  (test_en),
    .DC_EN    (dc_en),
    .STEP     (step),
    .STEP_ID  (step_id),
    .BUSY     (busy),
    .DONE     (done)
  );

  // WHAT THE SPECIFICATION ASKS
  // Half-step h (0-11) of a sequence holds code 8, 20, 32 or 40 for h / 3 = 0-3, the test
  // current on in the middle one of each three. Responses are counted from TEST as sampled on clock edges: the design
  // acts on the sample two edges old (its synchroniser) and registers its outputs.
  localparam int HALF_STEPS = 12;
  localparam int SEQUENCE   = HALF_STEPS * N_HOLD;        // cycles from the first code to DONE
  localparam int MAX_PRINTS = 20;

  function automatic logic [5:0] sequence_code(input int half_step);
    case (half_step / 3)
      0:       sequence_code = 6'd8;
      1:       sequence_code = 6'd20;
      2:       sequence_code = 6'd32;
      default: sequence_code = 6'd40;
    endcase
  endfunction

  // reset: RST_N low resets at once, its release takes two edges (the design's synchroniser)
  logic [1:0] reset_seen;
  wire        running = reset_seen[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_seen <= 2'b00;
    else        reset_seen <= {reset_seen[0], 1'b1};
  end

  // TEST as sampled on the last three edges, 0 while the design is held in reset
  logic [2:0] test_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) test_seen <= 3'b000;
    else        test_seen <= {test_seen[1:0], test & running};
  end

  wire test_high = test_seen[1];
  wire test_rise = test_seen[1] & ~test_seen[2];

  // EXPECTED OUTPUTS
  typedef enum logic [1:0] {HELD, IDLE, START, SEQUENCING} phase_t;

  typedef struct packed {
    logic [5:0] code;
    logic       check_code;      // CODE is specified in this cycle
    logic       test_en;
    logic       dc_en;
    logic       step;
    logic [3:0] step_id;         // checked while step
    logic       busy;
    logic       done;
  } outputs_t;

  // t counts the cycles since the sequence started: half-step h = (t - 1) / N_HOLD
  function automatic outputs_t expected(input phase_t p, input int t, input logic [5:0] agc);
    outputs_t w;
    int h, c;
    h = (t - 1) / N_HOLD;
    c = (t - 1) % N_HOLD;
    w = '0;
    case (p)
      HELD: w.dc_en = 1'b1;                        // in reset: test current off, loop on
      IDLE: begin                                  // TEST low: the AGC's code, loop on
        w.dc_en      = 1'b1;
        w.code       = agc;
        w.check_code = 1'b1;
      end
      START: ;                                     // loop off, no code yet
      default:
        if (t <= SEQUENCE) begin                   // half-step h, its cycle c
          w.code       = sequence_code(h);
          w.check_code = 1'b1;
          w.test_en    = (h % 3 == 1);
          w.busy       = 1'b1;
          w.step       = (c == N_HOLD - 1);
          w.step_id    = 4'(h);
        end else begin
          w.done       = 1'b1;                     // after the twelfth, until TEST falls
        end
    endcase
    return w;
  endfunction

  // phase and cycle count after this edge
  phase_t phase, phase_next;
  int     cycles, cycles_next;

  always_comb begin
    if (!running) begin
      phase_next  = HELD;
      cycles_next = 0;
    end else if (!test_high) begin
      phase_next  = IDLE;
      cycles_next = 0;
    end else if (test_rise) begin
      phase_next  = START;
      cycles_next = 0;
    end else begin
      phase_next  = SEQUENCING;
      cycles_next = (cycles > SEQUENCE) ? cycles : cycles + 1;
    end
  end

  outputs_t want;
  logic     primed;                // an expectation is registered

  always_ff @(posedge clk) begin
    phase  <= phase_next;
    cycles <= cycles_next;
    want   <= expected(phase_next, cycles_next, agc_code);
    primed <= 1'b1;
  end

  // CHECKS
  // Each edge compares the outputs the design registered on the last edge with what was
  // expected there; a reset since then expects the reset outputs.
  outputs_t got, held_outputs, judged;
  int       edges, prints;

  // never reset: RST_N is part of the scenario
  initial begin
    failures = 16'd0;
    primed   = 1'b0;
    edges    = 0;
    prints   = 0;
  end

  assign got          = '{code: code, check_code: 1'b1, test_en: test_en, dc_en: dc_en, step: step,
                          step_id: step_id, busy: busy, done: done};
  assign held_outputs = expected(HELD, 0, 6'd0);
  assign judged       = running ? want : held_outputs;

  // outputs of g that differ from w (g's check_code is unused)
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic int misses(input outputs_t g, input outputs_t w);
    misses = 0;
    if (w.check_code && g.code != w.code) misses++;
    if (g.test_en != w.test_en)           misses++;
    if (g.dc_en != w.dc_en)               misses++;
    if (g.step != w.step)                 misses++;
    if (w.step && g.step_id != w.step_id) misses++;
    if (g.busy != w.busy)                 misses++;
    if (g.done != w.done)                 misses++;
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  always_ff @(posedge clk) begin
    int n, total;
    edges <= edges + 1;
    n = primed ? misses(got, judged) : 0;
    if (n > 0) begin
      total    = int'(failures) + n;
      failures <= (total > 65535) ? 16'hffff : 16'(total);
      if (prints < MAX_PRINTS)
        $display("seq_check: edge %0d (%s, cycle %0d): CODE %0d TEST_EN %0d DC_EN %0d STEP %0d STEP_ID %0d BUSY %0d DONE %0d; expected CODE %s TEST_EN %0d DC_EN %0d STEP %0d STEP_ID %s BUSY %0d DONE %0d",
                 edges, running ? phase.name() : "HELD", cycles, code, test_en, dc_en, step,
                 step_id, busy, done, judged.check_code ? $sformatf("%0d", judged.code) : "any",
                 judged.test_en, judged.dc_en, judged.step,
                 judged.step ? $sformatf("%0d", judged.step_id) : "any", judged.busy, judged.done);
      prints <= prints + 1;
    end
  end

endmodule
