// Coherent full-scale tone through the divladder model, sampled for the spectrum.
`timescale 1ns/1ps

module divladder_tone_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD_NS = 100.0;             // 10 MS/s
  localparam int  RECORD = 4096;                 // clock periods in the record
  localparam int  CYCLES = 409;                  // prime, 0.998535 MHz
  localparam int  WARM_UP = 32;
  localparam int  OVERSAMPLE = 8;

  // samples sit off the 0.2 ns update grid of the model
  localparam real SAMPLE_OFFSET_NS = 0.05;

  logic       clk = 0;
  logic [9:0] code = 0;
  logic [5:0] tos;
  logic [3:0] tmsb;
  real        out;
  int         codes [RECORD];

  divladder dut (.CLK(clk), .D(code), .TOS(tos), .TMSB(tmsb), .OUT(out));

  `include "bench_functions.svh"

  // CLOCK AND CODES
  // the code of period n is set at n*T and taken at the rising edge n*T + T/2

  always #(PERIOD_NS / 2) clk = ~clk;

  initial begin

    trim_plusargs(tos, tmsb);

    for (int n = 0; n < RECORD; n++)
      codes[n] = int'(511.5 + 511.5 * $sin(2.0 * PI * CYCLES * n / RECORD));

    for (int n = 0; n <= WARM_UP + RECORD; n++) begin
      code = codes[n % RECORD];
      #(PERIOD_NS);
    end
  end

  // SAMPLING
  initial begin
    int fd;
    fd = $fopen("model_tone.txt", "w");
    if (fd == 0) $fatal(1, "cannot write model_tone.txt");
    #(WARM_UP * PERIOD_NS + PERIOD_NS / 2 + SAMPLE_OFFSET_NS);
    for (int m = 0; m < RECORD * OVERSAMPLE; m++) begin
      $fdisplay(fd, "%.12e %.12e", $realtime * 1e-9, out);
      #(PERIOD_NS / OVERSAMPLE);
    end
    $fclose(fd);
    $finish;
  end

endmodule
