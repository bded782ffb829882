// Carry and full-scale steps through the divladder model, written out finely for the dynamics checks.
`timescale 1ns/1ps

module divladder_step_tb;

  localparam real PERIOD_NS = 100.0;             // 10 MS/s
  localparam int  HOLD_PERIODS = 10;
  localparam real SAMPLE_NS = 0.1;

  logic       clk = 0;
  logic [9:0] code = 0;
  logic [5:0] tos;
  logic [3:0] tmsb;
  real        out;
  int         codes [6] = '{0, 511, 512, 511, 0, 1023};

  divladder dut (.CLK(clk), .D(code), .TOS(tos), .TMSB(tmsb), .OUT(out));

  `include "bench_functions.svh"

  always #(PERIOD_NS / 2) clk = ~clk;

  // CODES
  // each code is set at a falling edge and taken at the next rising one
  initial begin

    trim_plusargs(tos, tmsb);

    foreach (codes[i]) begin
      code = codes[i];
      #(HOLD_PERIODS * PERIOD_NS);
    end
    $finish;
  end

  // WAVEFORM
  initial begin
    int fd;
    fd = $fopen("model_step.txt", "w");
    if (fd == 0) $fatal(1, "cannot write model_step.txt");
    #(SAMPLE_NS / 4);
    forever begin
      $fdisplay(fd, "%.12e %.15e", $realtime * 1e-9, out);
      #(SAMPLE_NS);
    end
  end

endmodule
