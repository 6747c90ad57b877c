module gista_band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  target_n,
  input  logic [4:0]  ceiling,

  output logic        request,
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
  localparam logic [2:0] BINARY = 3'd1;
  localparam logic [2:0] MIDDLE = 3'd2;
  localparam logic [2:0] TOP    = 3'd3;
  localparam logic [2:0] BOTTOM = 3'd4;
  localparam logic [2:0] BELOW  = 3'd5;
  localparam logic [2:0] FINISH = 3'd6;

  logic [2:0]  phase;
  logic        waiting;
  logic [4:0]  low, high;
  logic [4:0]  above_band, below_band;
  logic [10:0] above_count, below_count;
  logic        above_valid, below_valid;
  logic [10:0] target;

  // 16 reference cycles of prescaler periods at divide by 2 is 8 n counts
  assign target = {3'd0, target_n, 3'd0};

  logic [4:0] middle;
  assign middle = 5'((6'(low) + 6'(high)) >> 1);

  // what the resolution still needs, in order
  logic need_middle, need_below;
  assign need_middle = !(above_valid && above_band == low);
  assign need_below  = !(below_valid && below_band == low - 5'd1);

  logic [10:0] above_distance, below_distance;
  assign above_distance = above_count - target;
  assign below_distance = target - below_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      waiting      <= 1'b0;
      request      <= 1'b0;
      request_band <= 5'd0;
      request_fine <= 8'd128;
      low          <= 5'd0;
      high         <= 5'd0;
      above_band   <= 5'd0;
      below_band   <= 5'd0;
      above_count  <= 11'd0;
      below_count  <= 11'd0;
      above_valid  <= 1'b0;
      below_valid  <= 1'b0;
      done         <= 1'b0;
      range_error  <= 1'b0;
      count_error  <= 1'b0;
      band         <= 5'd0;
    end else begin
      request <= 1'b0;
      done    <= 1'b0;

      if (start) begin
        phase       <= BINARY;
        waiting     <= 1'b0;
        low         <= 5'd0;
        high        <= ceiling;
        above_valid <= 1'b0;
        below_valid <= 1'b0;
        range_error <= 1'b0;
        count_error <= 1'b0;
      end else if (waiting) begin
        if (count_done) begin
          waiting <= 1'b0;
          if (count_failed) begin
            count_error <= 1'b1;
            phase       <= FINISH;
          end else begin
            case (phase)
              BINARY, MIDDLE: begin
                if (count_value < target) begin
                  below_band  <= request_band;
                  below_count <= count_value;
                  below_valid <= 1'b1;
                  if (phase == BINARY)
                    low <= request_band + 5'd1;
                  else
                    phase <= TOP;
                end else begin
                  above_band  <= request_band;
                  above_count <= count_value;
                  above_valid <= 1'b1;
                  if (phase == BINARY)
                    high <= request_band;
                end
              end
              BELOW: begin
                below_band  <= request_band;
                below_count <= count_value;
                below_valid <= 1'b1;
              end
              // only the end bands are checked at their fine ends
              TOP: begin
                range_error <= (count_value < target);
                band        <= request_band;
                phase       <= FINISH;
              end
              BOTTOM: begin
                range_error <= (count_value > target);
                band        <= request_band;
                phase       <= FINISH;
              end
              default: ;
            endcase
          end
        end
      end else begin
        case (phase)
          BINARY: begin
            if (low < high) begin
              request      <= 1'b1;
              request_band <= middle;
              request_fine <= 8'd128;
              waiting      <= 1'b1;
            end else begin
              phase <= MIDDLE;
            end
          end

          MIDDLE: begin
            if (need_middle) begin
              request      <= 1'b1;
              request_band <= low;
              request_fine <= 8'd128;
              waiting      <= 1'b1;
            end else if (low == 5'd0) begin
              phase <= BOTTOM;
            end else begin
              phase <= BELOW;
            end
          end

          BELOW: begin
            if (need_below) begin
              request      <= 1'b1;
              request_band <= low - 5'd1;
              request_fine <= 8'd128;
              waiting      <= 1'b1;
            end else begin
              band  <= (below_distance < above_distance) ? low - 5'd1 : low;
              phase <= FINISH;
            end
          end

          TOP: begin
            request      <= 1'b1;
            request_band <= low;
            request_fine <= 8'd255;
            waiting      <= 1'b1;
          end

          BOTTOM: begin
            request      <= 1'b1;
            request_band <= 5'd0;
            request_fine <= 8'd0;
            waiting      <= 1'b1;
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
      assert (request_band <= ceiling) else $error("search probes band %0d above the ceiling %0d",
                                                   request_band, ceiling);
  end
`endif

endmodule
