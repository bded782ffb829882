// Tester ADC for model runs: OUT less VCM, sampled on start and rounded to its LSB.
`timescale 1ns/1ps

module tester_adc #(
  parameter int  BITS = 19,
  parameter real LSB_V = 10e-6,
  parameter int  CONVERSION_CYCLES = 4
) (
  input  logic                   clk,
  input  logic                   reset_n,
  input  logic                   start,
  input  real                    out,
  input  real                    vcm,
  output logic                   done,
  output logic signed [BITS-1:0] code
);

  localparam longint CODE_MAX = (longint'(1) << (BITS - 1)) - 1;
  localparam longint CODE_MIN = -(longint'(1) << (BITS - 1));

  int  remaining;
  logic signed [BITS-1:0] held;

  function automatic logic signed [BITS-1:0] quantize(input real volts);
    real steps;
    longint rounded;
    steps = volts / LSB_V;
    // NaN compares unequal to itself and comes back unknown
    if (steps != steps) return 'x;
    if (steps >= CODE_MAX) return BITS'(CODE_MAX);
    if (steps <= CODE_MIN) return BITS'(CODE_MIN);
    rounded = steps < 0 ? -$rtoi(-steps + 0.5) : $rtoi(steps + 0.5);
    return BITS'(rounded);
  endfunction

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      remaining <= 0;
      held <= '0;
      done <= 1'b0;
      code <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        held <= quantize(out - vcm);
        remaining <= CONVERSION_CYCLES;
      end else if (remaining > 1) begin
        remaining <= remaining - 1;
      end else if (remaining == 1) begin
        remaining <= 0;
        code <= held;
        done <= 1'b1;
      end
    end
  end

endmodule
