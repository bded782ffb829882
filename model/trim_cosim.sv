// Trim procedure with the SAR tester ADC, run inside ngspice through d_cosim.
`timescale 1ns/1ps

module trim_cosim #(
  parameter int ADC_BITS = 19,
  parameter int SETTLE_CYCLES = 100,
  parameter int STEP_CYCLES = 2
) (
  input  logic                clk,
  input  logic                reset_n,
  input  logic                above,
  output logic [9:0]          d,
  output logic [5:0]          tos,
  output logic [3:0]          tmsb,
  output logic                macro_clk,
  output logic [ADC_BITS-1:0] dac,
  output logic                done
);

  logic adc_start, adc_done;
  logic signed [ADC_BITS-1:0] adc_code;

  trim_procedure #(.ADC_BITS(ADC_BITS), .SETTLE_CYCLES(SETTLE_CYCLES)) procedure (
    .clk(clk), .reset_n(reset_n), .adc_start(adc_start), .adc_done(adc_done),
    .adc_code(adc_code), .d(d), .tos(tos), .tmsb(tmsb), .done(done));

  sar_tester_adc #(.BITS(ADC_BITS), .STEP_CYCLES(STEP_CYCLES)) adc (
    .clk(clk), .reset_n(reset_n), .start(adc_start), .above(above),
    .dac(dac), .done(adc_done), .code(adc_code));

  // MACRO CLOCK STROBE
  // The macro takes D on one rising edge, five cycles after D moved, and the
  // clock stays high for three cycles, so the register has its setup time and
  // the clock tree stays quiet while the output is read.
  logic [9:0] d_taken;
  logic       loaded;
  logic [2:0] strobe;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      d_taken <= '0;
      loaded <= 1'b0;
      strobe <= '0;
      macro_clk <= 1'b0;
    end else begin
      if (!loaded || d != d_taken) begin
        d_taken <= d;
        loaded <= 1'b1;
        strobe <= 3'd6;
      end else if (strobe != 0) begin
        strobe <= strobe - 1'b1;
      end
      macro_clk <= strobe != 0 && strobe <= 3'd3;
    end
  end

  // READINGS IN THE LOG
  always @(posedge clk)
    if (adc_done) $display("trim_cosim: %0d ns D %0d TOS %0d TMSB %0d reading %0d", $time, d, tos, tmsb, adc_code);

endmodule
