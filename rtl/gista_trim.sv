module gista_trim #(
  parameter int KP_SCALE   = 394,
  parameter int ACQ_SCALE  = 196,
  parameter int KI_PRODUCT = 4514
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  band_start,
  input  logic [4:0]  target_n,
  input  logic [4:0]  ceiling,
  input  logic [7:0]  band_code_kept,

  output logic        request,
  output logic [4:0]  request_band,
  output logic [7:0]  request_fine,
  input  logic        count_done,
  input  logic [10:0] count_value,
  input  logic        count_failed,

  output logic        done,
  output logic        error,
  output logic [4:0]  band,
  output logic [7:0]  code,
  output logic [3:0]  kp,
  output logic [3:0]  ki_shift,
  output logic [3:0]  acq_kp,
  output logic [3:0]  acq_ki,
  output logic [7:0]  band_code,
  output logic [10:0] count_low,
  output logic [10:0] count_high
);

  localparam logic [3:0] IDLE       = 4'd0;
  localparam logic [3:0] COUNT_LOW  = 4'd1;
  localparam logic [3:0] COUNT_HIGH = 4'd2;
  localparam logic [3:0] SPAN       = 4'd3;
  localparam logic [3:0] PRESET     = 4'd4;
  localparam logic [3:0] PLACE      = 4'd5;
  localparam logic [3:0] GAIN       = 4'd6;
  localparam logic [3:0] GAIN_SET   = 4'd7;
  localparam logic [3:0] NEIGHBOUR  = 4'd8;
  localparam logic [3:0] BAND_CODE  = 4'd9;
  localparam logic [3:0] BAND_SET   = 4'd10;
  localparam logic [3:0] FINISH     = 4'd11;

  logic [3:0]  phase;
  logic        waiting;
  logic        moved;
  logic        moved_down;
  logic [10:0] count_left;
  logic        neighbour_up;
  logic [10:0] count_neighbour;
  logic [10:0] target;
  logic [10:0] span;

  // 64 reference cycles of prescaler periods at divide by 2 is 32 n counts
  assign target = {1'b0, target_n, 5'd0};
  assign span   = count_high - count_low;

  localparam int WIDTH = 31;

  // the fine bank removes capacitance in equal steps, so the period is near linear in the code:
  // code = 255 c255 (c - c0) / (c span) for a count c between the fine ends
  logic [10:0]      point;
  logic [18:0]      high_times_255;
  logic [29:0]      interpolation_numerator;
  logic [21:0]      interpolation_divisor;
  logic [WIDTH-1:0] divide_numerator;
  logic             divide_for_gain;
  logic [WIDTH-1:0] quotient;

  assign point                   = (phase == PRESET || phase == PLACE) ? target : count_neighbour;
  assign high_times_255          = {count_high, 8'd0} - {8'd0, count_high};
  assign interpolation_numerator = high_times_255 * (point - count_low);
  assign interpolation_divisor   = point * span;

  always_comb begin
    if (divide_for_gain)
      divide_numerator = WIDTH'({target, 4'd0}) + WIDTH'(span >> 1);
    else
      divide_numerator = WIDTH'(interpolation_numerator) + WIDTH'(interpolation_divisor >> 1);
  end

  // sequential divider, quotient rounded to nearest
  logic              divide_start, dividing;
  logic [WIDTH-1:0]  dividend;
  logic [21:0]       divisor;
  logic [22:0]       remainder;
  logic [4:0]        divide_step;
  logic [22:0]       remainder_shifted;

  assign remainder_shifted = {remainder[21:0], dividend[WIDTH-1]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dividing    <= 1'b0;
      remainder   <= '0;
      quotient    <= '0;
      divide_step <= 5'd0;
      dividend    <= '0;
      divisor     <= '0;
    end else if (divide_start) begin
      dividing    <= 1'b1;
      remainder   <= '0;
      quotient    <= '0;
      divide_step <= 5'd0;
      dividend    <= divide_numerator;
      divisor     <= divide_for_gain ? 22'(span) : interpolation_divisor;
    end else if (dividing) begin
      dividend <= dividend << 1;
      if (remainder_shifted >= {1'b0, divisor}) begin
        remainder <= remainder_shifted - {1'b0, divisor};
        quotient  <= {quotient[WIDTH-2:0], 1'b1};
      end else begin
        remainder <= remainder_shifted;
        quotient  <= {quotient[WIDTH-2:0], 1'b0};
      end
      divide_step <= divide_step + 5'd1;
      if (divide_step == 5'(WIDTH - 1)) dividing <= 1'b0;
    end
  end

  // gains from q = 16 c / span, the inverse of the fine bank's relative gain, so q is 16 over
  // 255 fine LSB (gista_ctrl gives the scales)
  logic        gain_overflow;
  logic [20:0] kp_product, acq_product;
  logic [8:0]  kp_rounded, acq_rounded;
  logic [3:0]  kp_next, acq_next, ki_next;

  assign gain_overflow = (quotient[WIDTH-1:12] != '0);
  assign kp_product    = 21'(quotient[11:0]) * 21'(KP_SCALE) + 21'd2048;
  assign acq_product   = 21'(quotient[11:0]) * 21'(ACQ_SCALE) + 21'd2048;
  assign kp_rounded    = kp_product[20:12];
  assign acq_rounded   = acq_product[20:12];
  assign kp_next  = (gain_overflow || kp_rounded > 9'd15) ? 4'd15
                  : (kp_rounded == 9'd0) ? 4'd1 : kp_rounded[3:0];
  assign acq_next = (gain_overflow || acq_rounded > 9'd15) ? 4'd15
                  : (acq_rounded == 9'd0) ? 4'd1 : acq_rounded[3:0];

  // the smallest integral step that keeps the proportional to integral ratio
  always_comb begin
    ki_next = 4'd10;
    for (int shift = 10; shift >= 4; shift--)
      if ((16'(kp_next) << shift) >= 16'(KI_PRODUCT)) ki_next = 4'(shift);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= IDLE;
      waiting         <= 1'b0;
      moved           <= 1'b0;
      moved_down      <= 1'b0;
      count_left      <= 11'd0;
      neighbour_up    <= 1'b1;
      count_neighbour <= 11'd0;
      request         <= 1'b0;
      request_band    <= 5'd0;
      request_fine    <= 8'd0;
      done            <= 1'b0;
      error           <= 1'b0;
      band            <= 5'd0;
      code            <= 8'd128;
      kp              <= 4'd1;
      ki_shift        <= 4'd10;
      acq_kp          <= 4'd1;
      acq_ki          <= 4'd1;
      band_code       <= 8'd176;
      count_low       <= 11'd0;
      count_high      <= 11'd0;
      divide_start    <= 1'b0;
      divide_for_gain <= 1'b0;
    end else begin
      request      <= 1'b0;
      done         <= 1'b0;
      divide_start <= 1'b0;

      if (start) begin
        phase     <= COUNT_LOW;
        waiting   <= 1'b0;
        moved     <= 1'b0;
        moved_down <= 1'b0;
        error     <= 1'b0;
        band      <= band_start;
        band_code <= band_code_kept;
      end else if (waiting) begin
        if (count_done) begin
          waiting <= 1'b0;
          if (count_failed) begin
            error <= 1'b1;
            phase <= FINISH;
          end else begin
            case (phase)
              COUNT_LOW:  begin count_low  <= count_value; phase <= COUNT_HIGH; end
              COUNT_HIGH: begin count_high <= count_value; phase <= SPAN; end
              NEIGHBOUR:  begin count_neighbour <= count_value; phase <= BAND_CODE; end
              default: ;
            endcase
          end
        end
      end else begin
        case (phase)
          COUNT_LOW, COUNT_HIGH: begin
            request      <= 1'b1;
            request_band <= band;
            request_fine <= (phase == COUNT_LOW) ? 8'd0 : 8'd255;
            waiting      <= 1'b1;
          end

          // a fine span under 8 counts is a dead or reversed fine bank
          SPAN: begin
            if (count_high <= count_low || span < 11'd8) begin
              error <= 1'b1;
              phase <= FINISH;
            end else if (target <= count_low) begin
              code  <= 8'd0;
              phase <= PLACE;
            end else if (target >= count_high) begin
              code  <= 8'd255;
              phase <= PLACE;
            end else begin
              divide_for_gain <= 1'b0;
              divide_start    <= 1'b1;
              phase           <= PRESET;
            end
          end

          PRESET: begin
            if (!divide_start && !dividing) begin
              code  <= (quotient > WIDTH'(255)) ? 8'd255 : quotient[7:0];
              phase <= PLACE;
            end
          end

          // a preset outside 32 to 223 moves the band once, never past the ceiling; after a move
          // down, the band left is the neighbour above, and its count at fine 0 is already known
          PLACE: begin
            if (code < 8'd32 && band != 5'd0 && !moved) begin
              band       <= band - 5'd1;
              moved      <= 1'b1;
              moved_down <= 1'b1;
              count_left <= count_low;
              phase      <= COUNT_LOW;
            end else if (code > 8'd223 && band < ceiling && !moved) begin
              band  <= band + 5'd1;
              moved <= 1'b1;
              phase <= COUNT_LOW;
            end else begin
              divide_for_gain <= 1'b1;
              divide_start    <= 1'b1;
              phase           <= GAIN;
            end
          end

          GAIN: begin
            if (!divide_start && !dividing) phase <= GAIN_SET;
          end

          GAIN_SET: begin
            kp       <= kp_next;
            acq_kp   <= acq_next;
            acq_ki   <= acq_next;
            ki_shift <= ki_next;
            phase    <= NEIGHBOUR;
            if (band < ceiling && moved_down) begin
              neighbour_up    <= 1'b1;
              count_neighbour <= count_left;
              phase           <= BAND_CODE;
            end else if (band < ceiling) begin
              neighbour_up <= 1'b1;
              request      <= 1'b1;
              request_band <= band + 5'd1;
              request_fine <= 8'd0;
              waiting      <= 1'b1;
            end else if (band != 5'd0) begin
              neighbour_up <= 1'b0;
              request      <= 1'b1;
              request_band <= band - 5'd1;
              request_fine <= 8'd255;
              waiting      <= 1'b1;
            end else begin
              phase <= FINISH;
            end
          end

          // band_code is the code in this band at the neighbour's near fine end
          BAND_CODE: begin
            if (neighbour_up ? count_neighbour <= count_low : count_neighbour >= count_high) begin
              error <= 1'b1;
              phase <= FINISH;
            end else if (neighbour_up ? count_neighbour >= count_high : count_neighbour <= count_low) begin
              band_code <= 8'd255;
              phase     <= FINISH;
            end else begin
              divide_for_gain <= 1'b0;
              divide_start    <= 1'b1;
              phase           <= BAND_SET;
            end
          end

          BAND_SET: begin
            if (!divide_start && !dividing) begin
              if (neighbour_up)
                band_code <= (quotient == '0) ? 8'd1 : (quotient > WIDTH'(255)) ? 8'd255 : quotient[7:0];
              else
                band_code <= (quotient >= WIDTH'(255)) ? 8'd1 : 8'd255 - quotient[7:0];
              phase <= FINISH;
            end
          end

          FINISH: begin
            done  <= 1'b1;
            phase <= IDLE;
          end

          default: ;
        endcase
      end
    end
  end

`ifndef SYNTHESIS
  always @(posedge clk) begin
    if (rst_n && request)
      assert (request_band <= ceiling) else $error("trim probes band %0d above the ceiling %0d",
                                                   request_band, ceiling);
  end
`endif

endmodule
