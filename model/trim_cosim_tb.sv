// The trim logic of the transistor bench around a behavioural macro, bench DAC and comparator.
`timescale 1ns/1ps

module trim_cosim_tb;

  localparam real CLK_NS = 10.0;
  localparam real ADC_STEP_V = 10e-6;            // bench DAC, as in tb/trim_transistors.sp
  localparam real LSB_V = 1.0 / 1024;
  localparam int  ADC_BITS = 19;

  logic clk = 0, reset_n = 0;
  logic above;
  logic [9:0] d;
  logic [5:0] tos;
  logic [3:0] tmsb;
  logic macro_clk;
  logic [ADC_BITS-1:0] dac;
  logic done;

  real offset_v = 1.3e-3;                        // at TOS 0
  real tos_step_v = -0.34e-3;
  real msb_error_v = 0.9e-3;                     // at TMSB 0
  real tmsb_step_v = -0.19e-3;

  trim_cosim dut (.clk(clk), .reset_n(reset_n), .above(above), .d(d), .tos(tos), .tmsb(tmsb),
                  .macro_clk(macro_clk), .dac(dac), .done(done));

  always #(CLK_NS / 2) clk = ~clk;

  // MACRO
  // D is taken on the rising edge of the macro clock alone; the trims act at once
  logic [9:0] code_q = 0;
  always @(posedge macro_clk) code_q <= d;

  function automatic real output_v(input int code, input int tos_code, input int tmsb_code);
    real v;
    v = offset_v + tos_step_v * tos_code - code * LSB_V;
    if (code >= 512) v -= msb_error_v + tmsb_step_v * tmsb_code;
    return v;
  endfunction

  real out_v, dac_v;
  always @* begin
    out_v = output_v(code_q, tos, tmsb);
    dac_v = ADC_STEP_V * ($itor(dac) - 262144.5);
    above = out_v > dac_v;
  end

  // MONITORS
  // every move of D, every macro clock edge in clock periods after the last move,
  // and every reading with the output it was taken of
  real moved_ns = 0.0;
  always @(d) if (reset_n) begin
    moved_ns = $realtime;
    $display("move %0d", d);
  end

  always @(posedge macro_clk) $display("strobe %.3f %0d", ($realtime - moved_ns) / CLK_NS, d);
  always @(negedge macro_clk) $display("release %.3f", ($realtime - moved_ns) / CLK_NS);

  always @(posedge clk)
    if (dut.adc_done) $display("reading %0d %.9e %0d", code_q, out_v, $signed(dut.adc_code));

  initial begin
    void'($value$plusargs("offset=%f", offset_v));
    void'($value$plusargs("msb=%f", msb_error_v));
    #(3 * CLK_NS) reset_n = 1;
    wait (done === 1'b1);
    #(12 * CLK_NS);
    $display("trims %0d %0d", tos, tmsb);
    $finish;
  end

  initial begin
    #(2e7);
    $fatal(1, "trim logic never finished");
  end

endmodule
