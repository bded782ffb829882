// Tester ADC for transistor runs: a SAR loop around the bench DAC and comparator.
`timescale 1ns/1ps

module sar_tester_adc #(
  parameter int BITS = 19,
  parameter int STEP_CYCLES = 2                  // DAC edge and comparator per bit
) (
  input  logic                   clk,
  input  logic                   reset_n,
  input  logic                   start,
  input  logic                   above,          // OUT - VCM above the bench DAC
  output logic [BITS-1:0]        dac,            // offset binary
  output logic                   done,
  output logic signed [BITS-1:0] code
);

  localparam int COUNT_BITS = $clog2(STEP_CYCLES + 1);
  localparam logic [BITS-1:0] MIDDLE = 1 << (BITS - 1);

  logic [BITS-1:0] trial;                        // bit under test, one-hot
  logic [COUNT_BITS-1:0] wait_count;
  logic busy;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      dac <= MIDDLE;
      trial <= '0;
      wait_count <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      code <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        dac <= MIDDLE;
        trial <= MIDDLE;
        wait_count <= COUNT_BITS'(STEP_CYCLES);
        busy <= 1'b1;
      end else if (busy) begin
        if (wait_count > 1) begin
          wait_count <= wait_count - 1'b1;
        end else begin
          // keep the bit under test while the output lies above the DAC
          if (trial == 1) begin
            busy <= 1'b0;
            done <= 1'b1;
            code <= (above ? dac : dac & ~trial) ^ MIDDLE;
            dac <= above ? dac : dac & ~trial;
          end else begin
            dac <= (above ? dac : dac & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            wait_count <= COUNT_BITS'(STEP_CYCLES);
          end
        end
      end
    end
  end

endmodule
