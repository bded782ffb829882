// Settled transfer of the divladder model, from settled() and from the pins.
`timescale 1ns/1ps

module divladder_static_tb;

  localparam int  CODES = 1024;
  localparam real PERIOD_NS = 100.0;             // 10 MS/s
  localparam int  HOLD_PERIODS = 20;             // 2 us, 40 tau2 even at 50 ns

  logic       clk = 0;
  logic [9:0] code = 0;
  logic [5:0] tos;
  logic [3:0] tmsb;
  real        out;
  int         hold_codes [8] = '{0, 1, 255, 256, 511, 512, 767, 1023};

  divladder dut (.CLK(clk), .D(code), .TOS(tos), .TMSB(tmsb), .OUT(out));

  `include "bench_functions.svh"

  always #(PERIOD_NS / 2) clk = ~clk;

  initial begin
    int fd;

    trim_plusargs(tos, tmsb);

    // SETTLED TRANSFER
    fd = $fopen("model_static.txt", "w");
    if (fd == 0) $fatal(1, "cannot write model_static.txt");
    for (int k = 0; k < CODES; k++) $fdisplay(fd, "%0d %.15e", k, dut.settled(k, tos, tmsb));
    $fclose(fd);

    fd = $fopen("model_conductance.txt", "w");
    if (fd == 0) $fatal(1, "cannot write model_conductance.txt");
    for (int k = 0; k < CODES; k++) $fdisplay(fd, "%0d %.17e", k, dut.conductance[k]);
    $fclose(fd);

    // HELD THROUGH THE PINS
    // each code is read 1 ns before the clock edge that ends its hold
    fd = $fopen("model_hold.txt", "w");
    if (fd == 0) $fatal(1, "cannot write model_hold.txt");
    foreach (hold_codes[i]) begin
      @(negedge clk) code = hold_codes[i];
      repeat (HOLD_PERIODS) @(posedge clk);
      #(PERIOD_NS - 1.0);
      $fdisplay(fd, "%0d %.15e %.15e", hold_codes[i], out, dut.settled(hold_codes[i], tos, tmsb));
    end
    $fclose(fd);
    $finish;
  end

endmodule
