module gista_loop_filter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  window,
  input  logic        bb,
  input  logic [4:0]  band_preset,
  input  logic [7:0]  code_preset,
  input  logic [3:0]  kp,
  input  logic [3:0]  ki_shift,
  input  logic [4:0]  n_nominal,
  input  logic [7:0]  band_code,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [4:0]  prop,
  output logic [4:0]  n,
  output logic [1:0]  gear,
  output logic        fine_locked,
  output logic [2:0]  reading,
  output logic [17:0] integral
);

  localparam logic [1:0] COARSE       = 2'd0;
  localparam logic [1:0] ACCELERATION = 2'd1;
  localparam logic [1:0] FINE         = 2'd2;

  localparam logic [4:0]  PROP_REST    = 5'd16;
  localparam logic [17:0] INTEGRAL_TOP = 18'h3ffff;
  localparam logic [3:0]  KI_START     = 4'd4;

  // state
  logic        from_preset;
  logic [4:0]  band_stored;
  logic [17:0] integral_stored;
  logic [17:0] target_stored;
  logic [7:0]  fine_stored;
  logic [9:0]  sigma_delta;
  logic        advance, retard;
  logic [1:0]  blank_count;
  logic [2:0]  kc_level;
  logic        coarse_side_valid, coarse_side_high;
  logic        ka_half;
  logic        shift_valid, shift_retard;
  logic        previous_outside;
  logic [1:0]  hysteresis;
  logic [3:0]  ki_level;
  logic [1:0]  bb_changes;
  logic        last_bb_valid, last_bb;
  logic [2:0]  ki_count;
  logic [2:0]  rail_count;
  logic        rail_high;

  // input clamps
  logic [3:0] kp_used;
  logic [3:0] ki_target;
  logic [4:0] n_base;

  always_comb begin
    kp_used   = (kp == 4'd0) ? 4'd1 : kp;
    ki_target = (ki_shift < 4'd4) ? 4'd4 : (ki_shift > 4'd10) ? 4'd10 : ki_shift;
    n_base    = (n_nominal < 5'd16) ? 5'd16 : (n_nominal > 5'd24) ? 5'd24 : n_nominal;
  end

  // reset cannot load the presets, which are inputs, without set-reset flops. The registers
  // take them on the first edge instead, and until then the outputs show the presets directly.
  logic [4:0]  band_now;
  logic [17:0] integral_now;
  logic [17:0] target_now;

  assign band_now     = from_preset ? band_preset : band_stored;
  assign integral_now = from_preset ? {code_preset, 10'd0} : integral_stored;
  assign target_now   = from_preset ? {code_preset, 10'd0} : target_stored;

  assign band     = band_now;
  assign integral = integral_now;
  assign fine     = from_preset ? code_preset : fine_stored;
  assign n        = n_base - {4'd0, advance} + {4'd0, retard};

  // reading decode
  logic [2:0] reading_now;

  always_comb begin
    reading_now = 3'd6;
    for (int k = 5; k >= 0; k--)
      if (!window[k]) reading_now = 3'(k);
  end

  logic outside, codes_rise, lose_lock, acquiring;

  assign outside    = (reading_now == 3'd0) || (reading_now == 3'd6);
  assign codes_rise = (reading_now < 3'd3) || ((reading_now == 3'd3) && !bb);
  assign lose_lock  = fine_locked && outside && previous_outside;
  assign acquiring  = !fine_locked || lose_lock;

  // gains after a loss of lock
  logic [2:0] kc_level_now;
  logic       coarse_side_valid_now, ka_half_now, shift_valid_now;

  assign kc_level_now          = lose_lock ? 3'd0 : kc_level;
  assign coarse_side_valid_now = coarse_side_valid && !lose_lock;
  assign ka_half_now           = ka_half && !lose_lock;
  assign shift_valid_now       = shift_valid && !lose_lock;

  // decision
  logic        do_coarse, do_acceleration, do_pi, do_shift, restore;
  logic [2:0]  kc_level_next;
  logic        ka_half_next;
  logic        ki_restart;
  logic        bb_changed;
  logic        hysteresis_done;
  logic signed [19:0] step;
  logic [1:0]  gear_next;
  logic [4:0]  prop_next;

  always_comb begin
    do_coarse       = acquiring && outside;
    do_acceleration = acquiring && !outside && (reading_now != 3'd3);
    do_pi           = !outside && (fine_locked || reading_now == 3'd3);
    do_shift        = do_acceleration && (blank_count == 2'd0);
    restore         = acquiring && !outside && previous_outside;

    kc_level_next = kc_level_now;
    if (do_coarse && coarse_side_valid_now && (coarse_side_high != (reading_now == 3'd6))
        && kc_level_now < 3'd4)
      kc_level_next = kc_level_now + 3'd1;

    ka_half_next = ka_half_now;
    if (do_shift && shift_valid_now && (shift_retard != !codes_rise))
      ka_half_next = 1'b1;

    ki_restart = lose_lock || (acquiring && !do_pi);
    bb_changed = last_bb_valid && (bb != last_bb);
    hysteresis_done = (hysteresis == 2'd3);

    step      = '0;
    gear_next = FINE;
    prop_next = PROP_REST;
    if (do_coarse) begin
      gear_next = COARSE;
      step = 20'sd16384 >>> kc_level_next;
    end else if (do_acceleration) begin
      gear_next = ACCELERATION;
      if (do_shift) step = ka_half_next ? 20'sd512 : 20'sd1024;
    end else if (do_pi) begin
      step = 20'sd1024 >>> ki_level;
      prop_next = codes_rise ? PROP_REST + {1'b0, kp_used} : PROP_REST - {1'b0, kp_used};
    end
    if (!codes_rise) step = -step;
  end

  // integral, band rescue, restore target
  function automatic logic [17:0] saturate(input logic signed [19:0] value);
    if (value < 0) return 18'd0;
    if (value > $signed({2'b00, INTEGRAL_TOP})) return INTEGRAL_TOP;
    return value[17:0];
  endfunction

  logic        at_top, at_bottom, on_rail, rescue;
  logic [2:0]  rail_count_next;
  logic signed [19:0] band_shift;
  logic signed [19:0] integral_sum, target_sum;
  logic [17:0] integral_next, target_next;
  logic [4:0]  band_next;

  always_comb begin
    at_top    = (integral_now == INTEGRAL_TOP);
    at_bottom = (integral_now == 18'd0);
    on_rail   = at_top || at_bottom;

    // coarse gear can hold I at an end for a while in a normal acquisition, so the rail count
    // runs only while fine-locked and a band step never happens while acquiring
    rail_count_next = 3'd0;
    if (on_rail && !acquiring)
      rail_count_next = (rail_count != 3'd0 && rail_high != at_top) ? 3'd1
                      : (rail_count == 3'd7) ? 3'd7 : rail_count + 3'd1;

    rescue = !acquiring && on_rail && rail_count == 3'd7 && rail_high == at_top
             && (at_top ? band_now != 5'd31 : band_now != 5'd0);

    band_next = band_now;
    if (rescue) begin
      band_next = at_top ? band_now + 5'd1 : band_now - 5'd1;
      rail_count_next = 3'd0;
    end

    band_shift = $signed({2'b00, band_code, 10'd0});
    if (at_top) band_shift = -band_shift;

    // a rescue takes the place of this edge's integral step
    if (rescue)
      integral_sum = $signed({2'b00, integral_now}) + band_shift;
    else if (restore)
      integral_sum = $signed({2'b00, target_now}) + step;
    else
      integral_sum = $signed({2'b00, integral_now}) + step;

    // restore target takes the last fine-gear I at a loss of lock
    target_sum = lose_lock ? $signed({2'b00, integral_now}) : $signed({2'b00, target_now});
  end

  assign integral_next = saturate(integral_sum);
  assign target_next   = saturate(target_sum);

  // first-order delta-sigma
  logic [10:0] sigma_delta_sum;
  logic [7:0]  fine_next;

  assign sigma_delta_sum = {1'b0, sigma_delta} + {1'b0, integral_next[9:0]};
  assign fine_next = (integral_next[17:10] == 8'd255) ? 8'd255
                   : integral_next[17:10] + {7'd0, sigma_delta_sum[10]};

  // registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      from_preset       <= 1'b1;
      band_stored       <= '0;
      integral_stored   <= '0;
      target_stored     <= '0;
      fine_stored       <= '0;
      sigma_delta       <= '0;
      prop              <= PROP_REST;
      advance           <= 1'b0;
      retard            <= 1'b0;
      gear              <= COARSE;
      fine_locked       <= 1'b0;
      reading           <= 3'd0;
      blank_count       <= 2'd0;
      kc_level          <= 3'd0;
      coarse_side_valid <= 1'b0;
      coarse_side_high  <= 1'b0;
      ka_half           <= 1'b0;
      shift_valid       <= 1'b0;
      shift_retard      <= 1'b0;
      previous_outside  <= 1'b0;
      hysteresis        <= 2'd0;
      ki_level          <= KI_START;
      bb_changes        <= 2'd0;
      last_bb_valid     <= 1'b0;
      last_bb           <= 1'b0;
      ki_count          <= 3'd0;
      rail_count        <= 3'd0;
      rail_high         <= 1'b0;
    end else begin
      from_preset      <= 1'b0;
      band_stored      <= band_next;
      integral_stored  <= integral_next;
      target_stored    <= target_next;
      fine_stored      <= fine_next;
      sigma_delta      <= sigma_delta_sum[9:0];
      prop             <= prop_next;
      gear             <= gear_next;
      reading          <= reading_now;
      previous_outside <= outside;
      rail_count       <= rail_count_next;
      rail_high        <= at_top;

      // divider shift and blanking
      advance <= do_shift && codes_rise;
      retard  <= do_shift && !codes_rise;
      if (do_shift)
        blank_count <= 2'd2;
      else if (blank_count != 2'd0)
        blank_count <= blank_count - 2'd1;

      // acquisition gains
      kc_level <= kc_level_next;
      ka_half  <= ka_half_next;
      if (do_coarse) begin
        coarse_side_valid <= 1'b1;
        coarse_side_high  <= (reading_now == 3'd6);
      end else begin
        coarse_side_valid <= coarse_side_valid_now;
      end
      if (do_shift) begin
        shift_valid  <= 1'b1;
        shift_retard <= !codes_rise;
      end else begin
        shift_valid <= shift_valid_now;
      end

      // lock
      if (lose_lock)
        fine_locked <= 1'b0;
      else if (!fine_locked && reading_now == 3'd3 && hysteresis_done)
        fine_locked <= 1'b1;
      if (!fine_locked && reading_now == 3'd3 && !hysteresis_done)
        hysteresis <= hysteresis + 2'd1;
      else
        hysteresis <= 2'd0;

      // fine gear KI schedule
      if (ki_restart || rescue) begin
        ki_level      <= KI_START;
        bb_changes    <= 2'd0;
        last_bb_valid <= 1'b0;
        ki_count      <= 3'd0;
      end else if (do_pi) begin
        last_bb_valid <= 1'b1;
        last_bb       <= bb;
        if (bb_changed && bb_changes != 2'd2)
          bb_changes <= bb_changes + 2'd1;
        if (bb_changes == 2'd2) begin
          ki_count <= ki_count + 3'd1;
          if (ki_count == 3'd7 && ki_level < ki_target)
            ki_level <= ki_level + 4'd1;
        end
      end
    end
  end

`ifndef SYNTHESIS
  logic shift_history [2];

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shift_history[0] <= 1'b0;
      shift_history[1] <= 1'b0;
    end else begin
      shift_history[0] <= advance || retard;
      shift_history[1] <= shift_history[0];
    end
  end

  always @(posedge clk or negedge rst_n) begin
    if (rst_n) begin
      assert (prop != 5'd0) else $error("prop out of range");
      assert (n >= 5'd15 && n <= 5'd25) else $error("n %0d out of range", n);
      assert (gear != 2'd3) else $error("illegal gear");
      assert (!(advance && retard)) else $error("advance and retard together");
      assert (!((advance || retard) && (shift_history[0] || shift_history[1])))
        else $error("divider shift within two readings of the last one");
      assert (!((advance || retard) && fine_locked)) else $error("divider shift while fine-locked");
      assert (!(fine_locked && gear == ACCELERATION)) else $error("acceleration while fine-locked");
      assert (prop == PROP_REST || gear == FINE) else $error("prop off rest outside PI");
      assert (ki_level >= KI_START && ki_level <= 4'd10) else $error("KI level %0d", ki_level);
      assert (kc_level <= 3'd4) else $error("KC level %0d", kc_level);
      assert (band_next == band_now || (fine_locked && !lose_lock))
        else $error("band step from %0d to %0d outside fine lock", band_now, band_next);
    end
  end
`endif

endmodule
