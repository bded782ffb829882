// Production trim of the divladder offset and MSB weight, measured through a tester ADC.
`timescale 1ns/1ps

module trim_procedure #(
  parameter int ADC_BITS = 19,                   // signed, OUT - VCM
  parameter int SETTLE_CYCLES = 20               // wait after every pin change
) (
  input  logic                       clk,
  input  logic                       reset_n,
  output logic                       adc_start,
  input  logic                       adc_done,
  input  logic signed [ADC_BITS-1:0] adc_code,
  output logic [9:0]                 d,
  output logic [5:0]                 tos,
  output logic [3:0]                 tmsb,
  output logic                       done
);

  localparam logic [9:0] CODE_ZERO = 10'd0;
  localparam logic [9:0] CODE_BELOW_CARRY = 10'd511;
  localparam logic [9:0] CODE_CARRY = 10'd512;
  localparam logic [9:0] CODE_FULL = 10'd1023;
  localparam logic [5:0] TOS_TOP = 6'd63;
  localparam logic [3:0] TMSB_TOP = 4'd15;
  localparam logic [3:0] TMSB_MIDDLE = 4'd8;
  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES + 1);

  typedef enum logic [2:0] {
    SETTLE,
    CONVERT,
    DECIDE,
    FINISHED
  } state_t;

  typedef enum logic [1:0] {
    LOW_END,
    HIGH_END,
    MIDDLE
  } point_t;

  typedef enum logic [1:0] {
    OFFSET_ZERO,                                 // code 0 at the candidate TOS
    MSB_BELOW,                                   // code 511, once
    MSB_CARRY,                                   // code 512 at the candidate TMSB
    MSB_FULL                                     // code 1023 at the candidate TMSB
  } reading_t;

  state_t   state;
  point_t   point;
  reading_t reading;
  logic [COUNT_BITS-1:0] wait_count;
  logic     searching_msb;

  // SEARCH BRACKET
  // The figure is monotonic in the trim code, so a sign change between the
  // ends is bisected, and without one the nearer end is taken.
  logic [5:0] candidate, low_code, high_code;
  logic signed [31:0] low_figure, high_figure;
  logic signed [31:0] low_scale, high_scale;

  // READINGS
  logic signed [ADC_BITS-1:0] latest, zero_reading, below_reading, carry_reading;

  // FIGURE OF THE CANDIDATE
  // Offset: the reading at code 0, on a scale of 1. MSB: the carry DNL against
  // the endpoint LSB, multiplied by 1023 LSB to stay in integers.
  logic signed [31:0] full_scale, carry_step, figure, scale;
  logic signed [63:0] low_weighted, high_weighted;
  logic low_is_best, same_side, take_as_low, bracket_open;
  logic [5:0] next_low, next_high, next_candidate;

  always_comb begin
    full_scale = 32'(zero_reading) - 32'(latest);
    carry_step = 32'(below_reading) - 32'(carry_reading);
    if (searching_msb) begin
      figure = carry_step * 32'sd1023 - full_scale;
      scale = full_scale;
    end else begin
      figure = 32'(latest);
      scale = 32'sd1;
    end
  end

  always_comb begin
    low_weighted = (low_figure < 0 ? -64'(low_figure) : 64'(low_figure)) * 64'(high_scale);
    high_weighted = (high_figure < 0 ? -64'(high_figure) : 64'(high_figure)) * 64'(low_scale);
    low_is_best = low_weighted <= high_weighted;
    same_side = (figure < 0) == (low_figure < 0);
    take_as_low = point == LOW_END || (point == MIDDLE && same_side);
    next_low = take_as_low ? candidate : low_code;
    next_high = take_as_low ? high_code : candidate;
    next_candidate = 6'((7'(next_low) + 7'(next_high)) >> 1);
    case (point)
      LOW_END:  bracket_open = 1'b1;
      HIGH_END: bracket_open = !same_side && (next_high - next_low > 6'd1);
      default:  bracket_open = next_high - next_low > 6'd1;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= SETTLE;
      point <= LOW_END;
      reading <= OFFSET_ZERO;
      wait_count <= COUNT_BITS'(SETTLE_CYCLES);
      searching_msb <= 1'b0;
      candidate <= 6'd0;
      low_code <= 6'd0;
      high_code <= 6'd0;
      low_figure <= 32'sd0;
      high_figure <= 32'sd0;
      low_scale <= 32'sd1;
      high_scale <= 32'sd1;
      latest <= '0;
      zero_reading <= '0;
      below_reading <= '0;
      carry_reading <= '0;
      adc_start <= 1'b0;
      d <= CODE_ZERO;
      tos <= 6'd0;
      tmsb <= TMSB_MIDDLE;
      done <= 1'b0;
    end else begin
      adc_start <= 1'b0;
      case (state)

        // SETTLE AND CONVERT
        SETTLE: begin
          if (wait_count == 0) begin
            adc_start <= 1'b1;
            state <= CONVERT;
          end else begin
            wait_count <= wait_count - 1'b1;
          end
        end

        CONVERT: begin
          if (adc_done && !adc_start) begin
            latest <= adc_code;
            case (reading)
              MSB_BELOW: begin
                below_reading <= adc_code;
                reading <= MSB_CARRY;
                d <= CODE_CARRY;
                tmsb <= candidate[3:0];
                wait_count <= COUNT_BITS'(SETTLE_CYCLES);
                state <= SETTLE;
              end
              MSB_CARRY: begin
                carry_reading <= adc_code;
                reading <= MSB_FULL;
                d <= CODE_FULL;
                wait_count <= COUNT_BITS'(SETTLE_CYCLES);
                state <= SETTLE;
              end
              default: state <= DECIDE;
            endcase
          end
        end

        // PLACE THE CANDIDATE IN THE BRACKET
        DECIDE: begin
          if (take_as_low) begin
            low_code <= candidate;
            low_figure <= figure;
            low_scale <= scale;
          end else begin
            high_code <= candidate;
            high_figure <= figure;
            high_scale <= scale;
          end

          if (!bracket_open) begin
            state <= FINISHED;
          end else begin
            if (point == LOW_END) begin
              point <= HIGH_END;
              candidate <= searching_msb ? 6'(TMSB_TOP) : TOS_TOP;
            end else begin
              point <= MIDDLE;
              candidate <= next_candidate;
            end
            wait_count <= COUNT_BITS'(SETTLE_CYCLES);
            state <= SETTLE;
            if (searching_msb) begin
              reading <= MSB_CARRY;
              d <= CODE_CARRY;
              tmsb <= point == LOW_END ? TMSB_TOP : next_candidate[3:0];
            end else begin
              tos <= point == LOW_END ? TOS_TOP : next_candidate;
            end
          end
        end

        // BEST END OF THE BRACKET
        FINISHED: begin
          if (!done) begin
            if (!searching_msb) begin
              tos <= low_is_best ? low_code : high_code;
              zero_reading <= ADC_BITS'(low_is_best ? low_figure : high_figure);
              searching_msb <= 1'b1;
              reading <= MSB_BELOW;
              point <= LOW_END;
              candidate <= 6'd0;
              d <= CODE_BELOW_CARRY;
              tmsb <= TMSB_MIDDLE;
              wait_count <= COUNT_BITS'(SETTLE_CYCLES);
              state <= SETTLE;
            end else begin
              tmsb <= low_is_best ? low_code[3:0] : high_code[3:0];
              d <= CODE_ZERO;
              done <= 1'b1;
            end
          end
        end

        default: state <= FINISHED;
      endcase
    end
  end

endmodule
