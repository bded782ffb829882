// Trim procedure on the divladder model, with the settled transfer of every trim pair for comparison.
`timescale 1ns/1ps

module trim_tb;

  localparam string PARAMS = "model_params.txt"; // the model's own default
  localparam string RESULT = "trim_result.txt";
  localparam real PERIOD_NS = 100.0;             // 10 MS/s
  localparam int  ADC_BITS = 19;
  localparam real ADC_LSB_V = 10e-6;
  localparam int  TIMEOUT_CYCLES = 5000;

  logic clk = 1'b0;
  logic reset_n;
  logic adc_start, adc_done, done;
  logic signed [ADC_BITS-1:0] adc_code;
  logic [9:0] d;
  logic [5:0] tos;
  logic [3:0] tmsb;
  real  out, vcm;
  int   unknown_cycles = 0;
  int   cycles = 0;

  divladder dut (.CLK(clk), .D(d), .TOS(tos), .TMSB(tmsb), .OUT(out));

  tester_adc #(.BITS(ADC_BITS), .LSB_V(ADC_LSB_V)) adc (
    .clk(clk), .reset_n(reset_n), .start(adc_start), .out(out), .vcm(vcm),
    .done(adc_done), .code(adc_code));

  trim_procedure #(.ADC_BITS(ADC_BITS)) procedure (
    .clk(clk), .reset_n(reset_n), .adc_start(adc_start), .adc_done(adc_done),
    .adc_code(adc_code), .d(d), .tos(tos), .tmsb(tmsb), .done(done));

  always #(PERIOD_NS / 2) clk = ~clk;

  // UNKNOWN OUTPUTS
  always @(posedge clk) begin
    if ((^{adc_start, d, tos, tmsb, done}) === 1'bx) unknown_cycles++;
    cycles++;
  end

  `include "bench_functions.svh"

  initial begin
    int fd;
    bit finished;

    // reset from an edge before the first clock
    #1 reset_n = 1'b0;
    vcm = parameter_vcm(PARAMS);
    repeat (3) @(posedge clk);
    @(negedge clk) reset_n = 1'b1;

    finished = 1'b0;
    for (int k = 0; k < TIMEOUT_CYCLES; k++) begin
      @(posedge clk);
      if (done === 1'b1) begin
        finished = 1'b1;
        break;
      end
    end
    repeat (5) @(posedge clk);

    // RESULT FILE
    fd = $fopen(RESULT, "w");
    if (fd == 0) $fatal(1, "trim_tb: cannot write %s", RESULT);
    $fdisplay(fd, "# written by model/trim_tb.sv");
    $fdisplay(fd, "finished %0d", finished);
    $fdisplay(fd, "unknown_cycles %0d", unknown_cycles);
    $fdisplay(fd, "cycles %0d", cycles);
    $fdisplay(fd, "adc_lsb_v %.6e", ADC_LSB_V);
    $fdisplay(fd, "vcm %.15e", vcm);
    if ((^{tos, tmsb}) === 1'bx) $fdisplay(fd, "tos x\ntmsb x");
    else $fdisplay(fd, "tos %0d\ntmsb %0d", tos, tmsb);
    $fdisplay(fd, "# point TOS TMSB OUT(0) OUT(511) OUT(512) OUT(1023), settled, V");
    for (int t = 0; t < 64; t++)
      for (int m = 0; m < 16; m++)
        $fdisplay(fd, "point %0d %0d %.15e %.15e %.15e %.15e", t, m,
                  dut.settled(0, t, m), dut.settled(511, t, m),
                  dut.settled(512, t, m), dut.settled(1023, t, m));
    $fdisplay(fd, "end");
    $fclose(fd);
    $finish;
  end

endmodule
