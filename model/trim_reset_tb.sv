// Reset test of the trim procedure on the divladder model: no unknown output after reset, and a clean restart.
`timescale 1ns/1ps

module trim_reset_tb;

  localparam string PARAMS = "model_params.txt"; // the model's own default
  localparam string RESULT = "trim_reset_result.txt";
  localparam real PERIOD_NS = 100.0;
  localparam int  ADC_BITS = 19;
  localparam int  TIMEOUT_CYCLES = 5000;

  logic clk = 1'b0;
  logic reset_n;
  logic adc_start, adc_done, done;
  logic signed [ADC_BITS-1:0] adc_code, adc_seen;
  logic [9:0] d;
  logic [5:0] tos;
  logic [3:0] tmsb;
  real  out, vcm;
  bit   checking = 1'b0;
  int   unknown_cycles = 0;
  int   conversions = 0;
  int   failures = 0;
  int   fd;

  divladder dut (.CLK(clk), .D(d), .TOS(tos), .TMSB(tmsb), .OUT(out));

  tester_adc #(.BITS(ADC_BITS)) adc (
    .clk(clk), .reset_n(reset_n), .start(adc_start), .out(out), .vcm(vcm),
    .done(adc_done), .code(adc_code));

  // The code is unknown outside the done cycle, so a reading taken at the
  // wrong time shows up as an unknown output.
  assign adc_seen = adc_done ? adc_code : 'x;

  trim_procedure #(.ADC_BITS(ADC_BITS)) procedure (
    .clk(clk), .reset_n(reset_n), .adc_start(adc_start), .adc_done(adc_done),
    .adc_code(adc_seen), .d(d), .tos(tos), .tmsb(tmsb), .done(done));

  always #(PERIOD_NS / 2) clk = ~clk;

  // UNKNOWN OUTPUTS
  always @(posedge clk) begin
    if (checking && (^{adc_start, d, tos, tmsb, done}) === 1'bx) unknown_cycles++;
    if (adc_done === 1'b1) conversions++;
  end

  `include "bench_functions.svh"

  task automatic fail(input string what);
    failures++;
    $fdisplay(fd, "fail %s, time %0t", what, $realtime);
  endtask

  task automatic check_reset_values(input string when);
    if (adc_start !== 1'b0 || d !== 10'd0 || tos !== 6'd0 || tmsb !== 4'd8 || done !== 1'b0)
      fail($sformatf("%s: outputs %b %b %b %b %b, not the reset values", when, adc_start, d, tos, tmsb, done));
  endtask

  task automatic run_to_done(input string when, output bit finished);
    finished = 1'b0;
    for (int k = 0; k < TIMEOUT_CYCLES; k++) begin
      @(posedge clk);
      if (done === 1'b1) begin
        finished = 1'b1;
        break;
      end
    end
    if (!finished) fail($sformatf("%s: DONE not raised within %0d cycles", when, TIMEOUT_CYCLES));
  endtask

  initial begin
    bit finished;
    logic [5:0] first_tos;
    logic [3:0] first_tmsb;

    fd = $fopen(RESULT, "w");
    if (fd == 0) $fatal(1, "trim_reset_tb: cannot write %s", RESULT);
    $fdisplay(fd, "# written by model/trim_reset_tb.sv");
    vcm = parameter_vcm(PARAMS);

    // POWER-UP RESET
    // asserted from an edge before the first clock, and checked from that clock on
    #1 reset_n = 1'b0;
    @(posedge clk);
    checking = 1'b1;
    #1 check_reset_values("power-up reset");
    repeat (2) @(posedge clk);
    @(negedge clk) reset_n = 1'b1;
    run_to_done("first run", finished);
    first_tos = tos;
    first_tmsb = tmsb;
    repeat (3) @(posedge clk);
    if (done !== 1'b1 || tos !== first_tos || tmsb !== first_tmsb) fail("codes not held after DONE");

    // RESET IN THE MIDDLE OF THE OFFSET SEARCH
    // asserted between clock edges, which the asynchronous reset must take at once
    reset_n = 1'b0;
    #1 check_reset_values("reset after DONE");
    repeat (2) @(posedge clk);
    @(negedge clk) reset_n = 1'b1;
    conversions = 0;
    wait (conversions == 3);
    #(PERIOD_NS * 0.37) reset_n = 1'b0;
    #1 check_reset_values("reset in the offset search");
    repeat (2) @(posedge clk);
    @(negedge clk) reset_n = 1'b1;

    // RESET IN THE MIDDLE OF THE MSB SEARCH
    conversions = 0;
    wait (conversions == 12);
    #(PERIOD_NS * 0.61) reset_n = 1'b0;
    #1 check_reset_values("reset in the MSB search");
    repeat (2) @(posedge clk);
    @(negedge clk) reset_n = 1'b1;

    // RESTARTED RUN
    run_to_done("restarted run", finished);
    if (finished && (tos !== first_tos || tmsb !== first_tmsb))
      fail($sformatf("restarted run gave TOS %0d TMSB %0d against %0d %0d", tos, tmsb, first_tos, first_tmsb));
    repeat (3) @(posedge clk);

    if (unknown_cycles > 0) fail($sformatf("%0d cycles with an unknown output", unknown_cycles));
    $fdisplay(fd, "tos %0d\ntmsb %0d", first_tos, first_tmsb);
    $fdisplay(fd, "unknown_cycles %0d", unknown_cycles);
    $fdisplay(fd, "failures %0d", failures);
    $fdisplay(fd, "end");
    $fclose(fd);
    $finish;
  end

endmodule
