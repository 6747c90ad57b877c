module gista_sequencer #(
  parameter int LOCK_TIMEOUT = 750
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        start,
  input  logic        override,
  input  logic [4:0]  target_n,
  input  logic [7:0]  dco_wait,

  output logic        search_start,
  input  logic        search_done,
  input  logic        search_range_error,
  input  logic        search_count_error,
  output logic        trim_start,
  input  logic        trim_done,
  input  logic        trim_error,

  input  logic        request,
  input  logic [4:0]  request_band,
  input  logic [7:0]  request_fine,
  input  logic        request_short,
  input  logic        request_long,
  output logic        count_done,
  output logic [10:0] count_value,
  output logic        count_failed,
  input  logic [10:0] count,

  input  logic        locked,
  output logic        loop_hold,
  output logic        restart,

  output logic        en,
  output logic        rstdiv,
  output logic        rstwin,
  output logic        gate,
  output logic        rstcnt,
  output logic        calibrating,
  output logic [4:0]  count_band,
  output logic [7:0]  count_fine,
  output logic [2:0]  state,
  output logic [1:0]  error,
  output logic        finished
);

  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] DCO_WAIT = 3'd1;
  localparam logic [2:0] SEARCH   = 3'd2;
  localparam logic [2:0] TRIM     = 3'd3;
  localparam logic [2:0] ACQUIRE  = 3'd4;
  localparam logic [2:0] LOCKED   = 3'd5;
  localparam logic [2:0] READY    = 3'd6;
  localparam logic [2:0] FAILED   = 3'd7;

  localparam logic [1:0] ERR_NONE    = 2'd0;
  localparam logic [1:0] ERR_RANGE   = 2'd1;
  localparam logic [1:0] ERR_CAL     = 2'd2;
  localparam logic [1:0] ERR_TIMEOUT = 2'd3;

  localparam logic [2:0] COUNT_IDLE   = 3'd0;
  localparam logic [2:0] COUNT_SETTLE = 3'd1;
  localparam logic [2:0] COUNT_ARM    = 3'd2;
  localparam logic [2:0] COUNT_GATE   = 3'd3;
  localparam logic [2:0] COUNT_READ   = 3'd4;

  // fcnt holds its count on dynamic nodes for a limited time, so every count is read within
  // five reference cycles of the gate closing and two equal reads in a row make it complete
  localparam logic [2:0] READ_LIMIT = 3'd5;

  logic [7:0]  wait_count;
  logic [9:0]  lock_timer;
  logic        released;
  logic        runnable;

  assign runnable = (target_n >= 5'd16) && (target_n <= 5'd24);
  assign restart  = start;

  // bring-up
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      error        <= ERR_NONE;
      en           <= 1'b0;
      rstdiv       <= 1'b1;
      rstwin       <= 1'b1;
      loop_hold    <= 1'b1;
      released     <= 1'b0;
      wait_count   <= 8'd0;
      lock_timer   <= 10'd0;
      search_start <= 1'b0;
      trim_start   <= 1'b0;
      finished     <= 1'b0;
    end else begin
      search_start <= 1'b0;
      trim_start   <= 1'b0;

      if (restart) begin
        state      <= DCO_WAIT;
        error      <= ERR_NONE;
        en         <= 1'b1;
        rstdiv     <= 1'b1;
        rstwin     <= 1'b1;
        loop_hold  <= 1'b1;
        released   <= 1'b0;
        wait_count <= 8'd1;
        finished   <= 1'b0;
      end else if (!enable) begin
        state     <= IDLE;
        en        <= 1'b0;
        rstdiv    <= 1'b1;
        rstwin    <= 1'b1;
        loop_hold <= 1'b1;
        released  <= 1'b0;
        finished  <= 1'b0;
      end else begin
        case (state)
          DCO_WAIT: begin
            wait_count <= wait_count + 8'd1;
            if (wait_count >= dco_wait) begin
              if (!override) begin
                state        <= SEARCH;
                search_start <= 1'b1;
              end else if (runnable) begin
                state  <= ACQUIRE;
                rstdiv <= 1'b0;
                rstwin <= 1'b0;
                lock_timer <= 10'd0;
              end else begin
                state    <= READY;
                finished <= 1'b1;
              end
            end
          end

          SEARCH: begin
            if (search_done) begin
              if (search_range_error) begin
                state    <= FAILED;
                error    <= ERR_RANGE;
                en       <= 1'b0;
                finished <= 1'b1;
              end else if (search_count_error) begin
                state    <= FAILED;
                error    <= ERR_CAL;
                en       <= 1'b0;
                finished <= 1'b1;
              end else begin
                state      <= TRIM;
                trim_start <= 1'b1;
              end
            end
          end

          TRIM: begin
            if (trim_done) begin
              if (trim_error) begin
                state    <= FAILED;
                error    <= ERR_CAL;
                en       <= 1'b0;
                finished <= 1'b1;
              end else if (runnable) begin
                state  <= ACQUIRE;
                rstdiv <= 1'b0;
                rstwin <= 1'b0;
                lock_timer <= 10'd0;
              end else begin
                state    <= READY;
                finished <= 1'b1;
              end
            end
          end

          // the first fb edge is compared one reference cycle after the release, and its
          // reading is decided on at the edge after that
          ACQUIRE, LOCKED: begin
            if (!released) begin
              released  <= 1'b1;
              loop_hold <= 1'b0;
            end
            if (locked) begin
              state      <= LOCKED;
              lock_timer <= 10'd0;
              finished   <= 1'b1;
            end else begin
              state <= ACQUIRE;
              if (state == LOCKED)
                lock_timer <= 10'd0;
              else if (lock_timer != 10'(LOCK_TIMEOUT))
                lock_timer <= lock_timer + 10'd1;
              if (lock_timer == 10'(LOCK_TIMEOUT - 1)) begin
                error    <= ERR_TIMEOUT;
                finished <= 1'b1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  // count engine
  logic [2:0]  count_state;
  logic [6:0]  count_cycles;
  logic [6:0]  gate_length;
  logic        count_long;
  logic        count_short;
  logic [10:0] count_sample;
  logic        counting;

  assign counting    = (state == SEARCH) || (state == TRIM);
  assign gate_length = count_long ? 7'd64 : count_short ? 7'd8 : 7'd16;

  // the DCO waits at the first probe's codes, so it never starts from a preset above the
  // prescaler's rating
  assign calibrating = counting || (state == DCO_WAIT && !override);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_state  <= COUNT_IDLE;
      count_cycles <= 7'd0;
      count_long   <= 1'b0;
      count_short  <= 1'b0;
      count_band   <= 5'd0;
      count_fine   <= 8'd128;
      count_sample <= 11'd0;
      count_done   <= 1'b0;
      count_value  <= 11'd0;
      count_failed <= 1'b0;
      gate         <= 1'b0;
      rstcnt       <= 1'b1;
    end else begin
      count_done   <= 1'b0;
      count_failed <= 1'b0;

      if (!counting || restart) begin
        count_state <= COUNT_IDLE;
        gate        <= 1'b0;
        rstcnt      <= 1'b1;
        if (restart) begin
          count_band <= 5'd0;
          count_fine <= 8'd128;
        end
      end else begin
        case (count_state)
          COUNT_IDLE: begin
            if (request) begin
              count_state  <= COUNT_SETTLE;
              count_band   <= request_band;
              count_fine   <= request_fine;
              count_long   <= request_long;
              count_short  <= request_short;
              count_cycles <= 7'd0;
              rstcnt       <= 1'b1;
            end
          end

          COUNT_SETTLE: begin
            count_cycles <= count_cycles + 7'd1;
            if (count_cycles == 7'd1) begin
              count_state <= COUNT_ARM;
              rstcnt      <= 1'b0;
            end
          end

          COUNT_ARM: begin
            count_state  <= COUNT_GATE;
            count_cycles <= 7'd0;
            gate         <= 1'b1;
          end

          COUNT_GATE: begin
            count_cycles <= count_cycles + 7'd1;
            if (count_cycles == gate_length - 7'd1) begin
              count_state  <= COUNT_READ;
              count_cycles <= 7'd0;
              gate         <= 1'b0;
            end
          end

          COUNT_READ: begin
            count_cycles <= count_cycles + 7'd1;
            count_sample <= count;
            if (count_cycles != 7'd0 && count == count_sample) begin
              count_state  <= COUNT_IDLE;
              count_done   <= 1'b1;
              count_value  <= count;
              count_failed <= (count == 11'd0);
              rstcnt       <= 1'b1;
            end else if (count_cycles == 7'(READ_LIMIT - 1)) begin
              count_state  <= COUNT_IDLE;
              count_done   <= 1'b1;
              count_value  <= count;
              count_failed <= 1'b1;
              rstcnt       <= 1'b1;
            end
          end

          default: count_state <= COUNT_IDLE;
        endcase
      end
    end
  end

`ifndef SYNTHESIS
  always @(posedge clk) begin
    if (rst_n) begin
      assert (!(gate && !rstdiv)) else $error("fcnt gate open with the divider running");
      assert (!(gate && rstcnt)) else $error("fcnt gate open in counter reset");
      assert (!(!rstdiv && !en)) else $error("divider running with the DCO off");
      assert (!(state == IDLE && en)) else $error("DCO enabled in idle");
    end
  end
`endif

endmodule
