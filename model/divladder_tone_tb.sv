// Coherent full-scale tone through the divladder model, averaged over every clock period.
`timescale 1ns/1ps

module divladder_tone_tb;

  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD_NS = 100.0;             // 10 MS/s
  localparam real STEP_NS = 0.2;                 // update interval of the model
  localparam int  STEPS = 500;                   // model steps in a period
  localparam int  WARM_UP = 32;

  logic       clk = 0;
  logic [9:0] code = 0;
  logic [5:0] tos;
  logic [3:0] tmsb;
  real        out;
  int         record = 4096;                     // clock periods in the record
  int         cycles = 409;                      // prime, 0.998535 MHz
  int         codes [$];
  string      code_file;

  divladder dut (.CLK(clk), .D(code), .TOS(tos), .TMSB(tmsb), .OUT(out));

  `include "bench_functions.svh"

  // CODES
  // +codes=FILE plays the codes of a file, one a line, in place of the sine of
  // +record= and +cycles=

  task automatic read_codes(input string path);
    int fd, value, count;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      count = $sscanf(line, "%d", value);
      if (count <= 0) continue;
      if (value < 0 || value > 1023) $fatal(1, "%s: code %0d outside 0..1023", path, value);
      codes.push_back(value);
    end
    $fclose(fd);
    if (codes.size() < 64) $fatal(1, "%s: %0d codes, need at least 64", path, codes.size());
  endtask

  // CLOCK AND CODES
  // the code of period n is set at n*T and taken at the rising edge n*T + T/2

  always #(PERIOD_NS / 2) clk = ~clk;

  initial begin
    trim_plusargs(tos, tmsb);
    if ($value$plusargs("codes=%s", code_file)) begin
      read_codes(code_file);
      record = codes.size();
    end else begin
      void'($value$plusargs("record=%d", record));
      void'($value$plusargs("cycles=%d", cycles));
      for (int n = 0; n < record; n++)
        codes.push_back(int'(511.5 + 511.5 * $sin(2.0 * PI * cycles * n / record)));
    end

    for (int n = 0; n <= WARM_UP + record; n++) begin
      code = codes[(n - WARM_UP + record * WARM_UP) % record];
      #(PERIOD_NS);
    end
  end

  // PERIOD MEANS
  // OUT is the mean of the output over each 0.2 ns step of the model, so the mean
  // of the 500 steps of a period is the exact area of the period over its length.
  // The period starts at the clock edge, and OUT is read half a step off the
  // update grid to stay clear of its events.
  initial begin
    int fd;
    real sum, start_ns;
    fd = $fopen("model_tone.txt", "w");
    if (fd == 0) $fatal(1, "cannot write model_tone.txt");
    #(WARM_UP * PERIOD_NS + PERIOD_NS / 2 + STEP_NS / 2);
    for (int n = 0; n < record; n++) begin
      sum = 0.0;
      start_ns = $realtime - STEP_NS / 2;
      for (int step = 0; step < STEPS; step++) begin
        #(STEP_NS);
        sum += out;
      end
      $fdisplay(fd, "%.12e %.12e %0d", start_ns * 1e-9, sum / STEPS, codes[n]);
    end
    $fclose(fd);
    $finish;
  end

endmodule
