module gista_band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  target_n,

  output logic        request,
  output logic        request_short,
  output logic [4:0]  request_band,
  output logic [7:0]  request_fine,
  input  logic        count_done,
  input  logic [10:0] count_value,
  input  logic        count_failed,

  output logic        done,
  output logic        range_error,
  output logic        count_error,
  output logic [4:0]  band
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] CLIMB  = 3'd1;
  localparam logic [2:0] BISECT = 3'd2;
  localparam logic [2:0] PAIR   = 3'd3;
  localparam logic [2:0] CHOOSE = 3'd4;
  localparam logic [2:0] TOP    = 3'd5;
  localparam logic [2:0] BOTTOM = 3'd6;
  localparam logic [2:0] FINISH = 3'd7;

  // counts are kept in 16-cycle units, where a target of n is 8 n; 208 is 6.5 GHz
  localparam logic [11:0] LIMIT  = 12'd208;
  localparam logic [11:0] MARGIN = 12'd4;

  logic [2:0]  phase;
  logic        waiting;
  logic [4:0]  next_band;
  logic        next_short;
  logic [4:0]  low_band, high_band;
  logic [11:0] low_count, high_count;
  logic        low_valid, high_valid;
  logic        low_exact, high_exact;
  logic        high_failed;
  logic [11:0] target;

  assign target = {4'd0, target_n, 3'd0};

  logic [11:0] scaled;
  logic        failing, too_high;

  assign scaled = request_short ? {count_value, 1'b0} : {1'b0, count_value};

  // a prescaler past its rating reads low, so a band that reads below a lower band is too high
  assign failing  = low_valid && (scaled + MARGIN < low_count);
  assign too_high = (scaled >= target) || failing;

  // the climb takes the largest step of 16, 8, 4 or 2 bands whose probe stays under 1.07 times the
  // target while no band steps by more than 7 %, with a count's true value taken as up to one count
  // above its reading. The bounds are 8 n / 1.07^(step - 1) with 5 fractional bits, rounded down.
  logic [7:0]  reach;
  logic [12:0] n_wide;
  logic [12:0] bound_16, bound_8, bound_4, bound_2;
  logic [4:0]  step;
  logic [5:0]  climbed;

  // only a count below the target sets a step, and the target is at most LIMIT, so 8 bits hold it
  assign reach    = scaled[7:0] + (request_short ? 8'd2 : 8'd1);

  // 92, 159, 208 and 239 times n
  assign n_wide   = 13'(target_n);
  assign bound_16 = (n_wide << 6) + (n_wide << 4) + (n_wide << 3) + (n_wide << 2);
  assign bound_8  = (n_wide << 7) + (n_wide << 5) - n_wide;
  assign bound_4  = (n_wide << 7) + (n_wide << 6) + (n_wide << 4);
  assign bound_2  = (n_wide << 8) - (n_wide << 4) - n_wide;

  always_comb begin
    if ({reach, 5'd0} <= bound_16)     step = 5'd16;
    else if ({reach, 5'd0} <= bound_8) step = 5'd8;
    else if ({reach, 5'd0} <= bound_4) step = 5'd4;
    else if ({reach, 5'd0} <= bound_2) step = 5'd2;
    else                               step = 5'd1;
  end

  assign climbed = 6'(request_band) + 6'(step);

  logic [4:0]  middle;
  logic [11:0] low_distance, high_distance;

  assign middle        = 5'((6'(low_band) + 6'(high_band)) >> 1);
  assign low_distance  = (low_count > target) ? low_count - target : target - low_count;
  assign high_distance = (high_count > target) ? high_count - target : target - high_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= IDLE;
      waiting       <= 1'b0;
      request       <= 1'b0;
      request_short <= 1'b0;
      request_band  <= 5'd0;
      request_fine  <= 8'd128;
      next_band     <= 5'd0;
      next_short    <= 1'b1;
      low_band      <= 5'd0;
      high_band     <= 5'd0;
      low_count     <= 12'd0;
      high_count    <= 12'd0;
      low_valid     <= 1'b0;
      high_valid    <= 1'b0;
      low_exact     <= 1'b0;
      high_exact    <= 1'b0;
      high_failed   <= 1'b0;
      done          <= 1'b0;
      range_error   <= 1'b0;
      count_error   <= 1'b0;
      band          <= 5'd0;
    end else begin
      request <= 1'b0;
      done    <= 1'b0;

      if (start) begin
        waiting     <= 1'b0;
        next_band   <= 5'd0;
        next_short  <= 1'b1;
        low_valid   <= 1'b0;
        high_valid  <= 1'b0;
        low_exact   <= 1'b0;
        high_exact  <= 1'b0;
        high_failed <= 1'b0;
        count_error <= 1'b0;
        // a target above the limit is refused before any count
        range_error <= (target > LIMIT);
        phase       <= (target > LIMIT) ? FINISH : CLIMB;
      end else if (waiting) begin
        if (count_done) begin
          waiting <= 1'b0;
          if (count_failed) begin
            count_error <= 1'b1;
            phase       <= FINISH;
          end else begin
            case (phase)
              CLIMB, BISECT: begin
                if (too_high) begin
                  high_band   <= request_band;
                  high_count  <= scaled;
                  high_valid  <= 1'b1;
                  high_exact  <= !request_short;
                  high_failed <= failing;
                  phase       <= low_valid ? BISECT : BOTTOM;
                end else begin
                  low_band   <= request_band;
                  low_count  <= scaled;
                  low_valid  <= 1'b1;
                  low_exact  <= !request_short;
                  if (phase == CLIMB) begin
                    if (request_band == 5'd31)
                      phase <= TOP;
                    else begin
                      // the last steps take long counts, so the final pair rarely needs a recount
                      next_band  <= (climbed > 6'd31) ? 5'd31 : climbed[4:0];
                      next_short <= (step > 5'd2);
                    end
                  end
                end
              end

              // recounts of the final pair set no bound, but a failing upper band is still marked
              PAIR: begin
                if (request_band == high_band) begin
                  high_count  <= scaled;
                  high_exact  <= 1'b1;
                  high_failed <= failing;
                end else begin
                  low_count <= scaled;
                  low_exact <= 1'b1;
                end
              end

              // only the end bands are checked at their fine ends
              TOP: begin
                range_error <= (scaled < target);
                band        <= 5'd31;
                phase       <= FINISH;
              end

              BOTTOM: begin
                range_error <= (scaled > target);
                band        <= 5'd0;
                phase       <= FINISH;
              end

              default: ;
            endcase
          end
        end
      end else begin
        case (phase)
          CLIMB: begin
            request       <= 1'b1;
            request_short <= next_short;
            request_band  <= next_band;
            request_fine  <= 8'd128;
            waiting       <= 1'b1;
          end

          BISECT: begin
            if (high_band - low_band > 5'd1) begin
              request       <= 1'b1;
              request_short <= 1'b0;
              request_band  <= middle;
              request_fine  <= 8'd128;
              waiting       <= 1'b1;
            end else begin
              phase <= PAIR;
            end
          end

          PAIR: begin
            if (!low_exact) begin
              request       <= 1'b1;
              request_short <= 1'b0;
              request_band  <= low_band;
              request_fine  <= 8'd128;
              waiting       <= 1'b1;
            end else if (!high_exact && !high_failed) begin
              request       <= 1'b1;
              request_short <= 1'b0;
              request_band  <= high_band;
              request_fine  <= 8'd128;
              waiting       <= 1'b1;
            end else begin
              phase <= CHOOSE;
            end
          end

          // a tie goes to the lower band, because the fine bank removes capacitance in equal steps,
          // so a frequency below the upper band's mid code lies more codes from it than the same
          // step above the lower band's, and the trim would move the band more often
          CHOOSE: begin
            band  <= (high_failed || low_distance <= high_distance) ? low_band : high_band;
            phase <= FINISH;
          end

          TOP: begin
            request       <= 1'b1;
            request_short <= 1'b0;
            request_band  <= 5'd31;
            request_fine  <= 8'd255;
            waiting       <= 1'b1;
          end

          BOTTOM: begin
            request       <= 1'b1;
            request_short <= 1'b0;
            request_band  <= 5'd0;
            request_fine  <= 8'd0;
            waiting       <= 1'b1;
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
    if (rst_n && request && high_valid)
      assert (request_band <= high_band)
        else $error("search probes band %0d above band %0d, found too high", request_band,
                    high_band);
  end
`endif

endmodule
