module gista_loop_filter #(
  // prop unit in 2^-10 fine LSB
  parameter int PROP_UNIT = 41,
  parameter int HOLD_LIMIT = 128
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        hold,
  input  logic [5:0]  window,
  input  logic        bb,
  input  logic [4:0]  band_preset,
  input  logic [7:0]  code_preset,
  input  logic [3:0]  kp,
  input  logic [3:0]  ki_shift,
  input  logic [3:0]  acq_kp,
  input  logic [3:0]  acq_ki,
  input  logic [4:0]  n_nominal,
  input  logic [7:0]  band_code,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [5:0]  prop,
  output logic [4:0]  n,
  output logic [1:0]  gear,
  output logic        fine_locked,
  output logic [2:0]  reading,
  output logic [17:0] integral,
  output logic        decided,
  output logic        decided_bb,
  output logic [3:0]  level,
  output logic        tracking,
  output logic        loss_hold,
  output logic        band_stepped,
  output logic        band_code_valid,
  output logic [7:0]  band_code_measured
);

  localparam logic [1:0] COARSE       = 2'd0;
  localparam logic [1:0] ACCELERATION = 2'd1;
  localparam logic [1:0] FINE         = 2'd2;

  localparam logic [5:0]  PROP_REST    = 6'd32;
  localparam logic [17:0] INTEGRAL_TOP = 18'h3ffff;
  localparam logic [3:0]  LEVEL_TOP    = 4'd15;
  localparam logic [3:0]  ONE_SIGN_LIMIT = 4'd12;
  localparam logic [3:0]  LEVEL_DWELL    = 4'd5;
  localparam logic signed [19:0] KA_STEP = 20'sd8192;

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
  logic        exit_high, exit_from_window, seen_inside;
  logic [1:0]  outside_count;
  logic [1:0]  shift_run;
  logic        shift_run_advanced;
  logic        previous_outside;
  logic [1:0]  hysteresis;
  logic        last_bb_valid, last_bb;
  logic        integral_held;
  logic [3:0]  one_sign_count;
  logic        one_sign_valid, one_sign_bb;
  logic [3:0]  dwell;
  logic        entry_integral;
  logic        shift_seen, shift_advanced, crossed;
  logic [1:0]  hold_changes;
  logic [7:0]  hold_count;
  logic        correction_pending, correction_from_top;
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

  // presets are inputs, so they are loaded on the first decision after a hold or a reset,
  // and until then the outputs show them directly
  logic [4:0]  band_now;
  logic [17:0] integral_now;
  logic [17:0] target_now;
  logic        show_preset;

  assign show_preset  = from_preset || hold;
  assign band_now     = show_preset ? band_preset : band_stored;
  assign integral_now = show_preset ? {code_preset, 10'd0} : integral_stored;
  assign target_now   = show_preset ? {code_preset, 10'd0} : target_stored;

  assign band     = band_now;
  assign integral = integral_now;
  assign fine     = show_preset ? code_preset : fine_stored;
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
  assign lose_lock  = fine_locked && outside && previous_outside && !loss_hold;
  assign acquiring  = !fine_locked || lose_lock;

  // coarse gear: while the edge is outside the window, I steps towards the side through which it
  // left, because a frequency error carries the edge round the whole reference period and back in
  // from the far side, where its reading alone would step I the wrong way
  // an edge that comes back on the side it left has turned; after an exit from the window the
  // turn lies where the frequency error crossed zero, halfway along the ramp of I for a steady
  // KC, so I takes the mean of its values at the exit and now and KC halves; after the release or
  // a loss of lock the edge starts outside with I on its target, so I goes back to the target
  // after an exit from the window a single reading outside is no turn, because a divider shift can
  // carry the edge out and back
  logic [2:0] kc_level_now;
  logic       exit_now, side_high, entered, turned, from_window_now, midpoint;

  assign kc_level_now    = lose_lock ? 3'd0 : kc_level;
  assign exit_now        = acquiring && outside && (!previous_outside || lose_lock);
  assign side_high       = exit_now ? (reading_now == 3'd6) : exit_high;
  assign from_window_now = exit_now ? (seen_inside && !lose_lock) : exit_from_window;
  assign entered         = acquiring && !outside && previous_outside;
  assign turned          = entered && ((reading == 3'd6) == exit_high)
                           && (!exit_from_window || outside_count >= 2'd2);
  assign midpoint        = turned && exit_from_window;

  // once fine gear has run, or a shift has carried the edge across slice 3, readings in slices 2
  // to 4 run PI until one falls outside them: an edge near a boundary of slice 3 would otherwise
  // go back to acceleration, and a boundary moved inwards could make the shifts alternate
  logic far_side, crossed_now, inner;

  assign inner       = (reading_now >= 3'd2) && (reading_now <= 3'd4);
  assign far_side    = shift_seen && (blank_count == 2'd0)
                       && (shift_advanced ? reading_now == 3'd4 : reading_now == 3'd2);
  assign crossed_now = !fine_locked && inner && (far_side || crossed);

  // gear decision
  // a pure phase error needs two shifts at most to reach slice 3, so a third shift the same way
  // with no opposite shift or coarse reading between them means a frequency error that the shifts
  // keep inside the window, and that shift and each later one step I by KA_STEP as well
  logic do_coarse, do_acceleration, do_pi, do_shift, frequency_shift, restore, restart;
  logic [2:0] kc_level_next;

  always_comb begin
    do_coarse       = acquiring && outside;
    do_acceleration = acquiring && !outside && (reading_now != 3'd3) && !crossed_now;
    do_pi           = fine_locked ? !lose_lock && (!outside || loss_hold)
                                  : (reading_now == 3'd3) || crossed_now;
    do_shift        = do_acceleration && (blank_count == 2'd0);
    frequency_shift = do_shift && shift_run == 2'd2 && (shift_run_advanced == codes_rise);
    restore         = turned && !exit_from_window;
    restart         = lose_lock || (acquiring && !do_pi);

    kc_level_next = kc_level_now;
    if (midpoint && kc_level_now < 3'd4)
      kc_level_next = kc_level_now + 3'd1;
  end

  // fine gear pair, halved at a reversal of bb until it reaches the tracking pair; a halving
  // waits for LEVEL_DWELL readings after the last one, because the integral needs those readings
  // to take up a frequency error of one fine LSB before the proportional step drops below it;
  // once the proportional step is on the prop bank the integral takes the tracking step, because
  // the halvings left to the acquisition integral would keep bb in long runs to the end of the run
  // the reading of a reversal applies the step it leaves as well as the step it takes, which
  // undoes the step that the two readings of latency carried past zero, and the integral rests on
  // that reading and the next; before the first reversal the integral takes the tracking step,
  // because bb keeps one sign for a pure phase error as well, unless bb has kept one sign for
  // ONE_SIGN_LIMIT readings or a band step has just been made, which mean a frequency error
  logic [10:0] kp_equivalent, track_int_step;
  logic [13:0] level_prop_step;
  logic [10:0] level_int_step;

  assign kp_equivalent   = 11'(kp_used * PROP_UNIT);
  assign track_int_step  = 11'd1024 >> ki_target;
  assign level_prop_step = {acq_kp, 10'd0} >> level;
  assign level_int_step  = !({3'd0, level_prop_step} > {3'd0, kp_equivalent}) ? 11'd0
                         : (level == 4'd0) ? (entry_integral ? {acq_ki, 7'd0} : 11'd0)
                                           : ({acq_ki, 7'd0} >> level);
  assign tracking        = ({3'd0, level_prop_step} <= {3'd0, kp_equivalent})
                           && (level_int_step <= track_int_step);

  logic        bb_changed, reversal, entry_integral_now, back_off;
  logic [3:0]  level_now, one_sign_next;
  logic [13:0] acq_prop_step, left_prop_step;
  logic [10:0] acq_int_step, int_step;
  logic        fine_prop, left_fine, tracking_now;

  always_comb begin
    bb_changed = do_pi && last_bb_valid && (bb != last_bb);
    reversal   = bb_changed && !tracking;

    // a run of ONE_SIGN_LIMIT readings of one bb sign after the pair has shifted down means a
    // frequency error that the smaller steps can't take up, so the pair shifts back up a level
    one_sign_next = (!one_sign_valid || bb != one_sign_bb) ? 4'd0
                  : (one_sign_count == ONE_SIGN_LIMIT) ? one_sign_count : one_sign_count + 4'd1;
    back_off      = do_pi && level != 4'd0 && one_sign_next == ONE_SIGN_LIMIT;
    level_now     = back_off ? level - 4'd1
                  : (reversal && level != LEVEL_TOP && (level == 4'd0 || dwell >= LEVEL_DWELL))
                  ? level + 4'd1 : level;

    entry_integral_now = entry_integral || (level == 4'd0 && one_sign_next == ONE_SIGN_LIMIT);

    left_prop_step = level_prop_step;
    acq_prop_step  = {acq_kp, 10'd0} >> level_now;
    left_fine      = {3'd0, left_prop_step} > {3'd0, kp_equivalent};
    acq_int_step   = !({3'd0, acq_prop_step} > {3'd0, kp_equivalent}) ? 11'd0
                   : (level_now == 4'd0) ? (entry_integral_now ? {acq_ki, 7'd0} : 11'd0)
                                         : ({acq_ki, 7'd0} >> level_now);
    int_step       = (reversal || integral_held) ? 11'd0
                   : (acq_int_step > track_int_step) ? acq_int_step : track_int_step;
    fine_prop      = reversal ? left_fine : ({3'd0, acq_prop_step} > {3'd0, kp_equivalent});
    tracking_now   = !({3'd0, acq_prop_step} > {3'd0, kp_equivalent}) && (acq_int_step <= track_int_step);
  end

  // steps
  logic signed [19:0] step;
  logic signed [19:0] fine_offset;
  logic [1:0]  gear_next;
  logic [5:0]  prop_next;

  always_comb begin
    step        = '0;
    fine_offset = '0;
    gear_next   = FINE;
    prop_next   = PROP_REST;
    if (do_coarse) begin
      gear_next = COARSE;
      step = 20'sd16384 >>> kc_level_next;
    end else if (do_acceleration) begin
      gear_next = ACCELERATION;
      if (frequency_shift) step = KA_STEP;
    end else if (do_pi) begin
      step = 20'($unsigned(int_step));
      if (fine_prop)
        fine_offset = reversal ? 20'($unsigned(left_prop_step)) + 20'($unsigned(acq_prop_step))
                               : 20'($unsigned(acq_prop_step));
      else
        prop_next = codes_rise ? PROP_REST + {2'b0, kp_used} : PROP_REST - {2'b0, kp_used};
    end
    if (do_coarse ? side_high : !codes_rise) begin
      step        = -step;
      fine_offset = -fine_offset;
    end
  end

  // integral, band step, restore target
  function automatic logic [17:0] saturate(input logic signed [19:0] value);
    if (value < 0) return 18'd0;
    if (value > $signed({2'b00, INTEGRAL_TOP})) return INTEGRAL_TOP;
    return value[17:0];
  endfunction

  logic        at_top, at_bottom, on_rail, band_step;
  logic [2:0]  rail_count_next;
  logic signed [19:0] band_shift;
  logic signed [19:0] integral_sum, target_sum, modulator_sum;
  logic [17:0] integral_next, target_next, modulator_in;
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

    band_step = !acquiring && on_rail && rail_count == 3'd7 && rail_high == at_top
                && (at_top ? band_now != 5'd31 : band_now != 5'd0);

    band_next = band_now;
    if (band_step) begin
      band_next = at_top ? band_now + 5'd1 : band_now - 5'd1;
      rail_count_next = 3'd0;
    end

    band_shift = $signed({2'b00, band_code, 10'd0});
    if (at_top) band_shift = -band_shift;

    // a band step takes the place of this edge's integral step
    if (band_step)
      integral_sum = $signed({2'b00, integral_now}) + band_shift;
    else if (restore)
      integral_sum = $signed({2'b00, target_now}) + step;
    else if (midpoint)
      integral_sum = ($signed({2'b00, target_now}) + $signed({2'b00, integral_now})) / 2 + step;
    else
      integral_sum = $signed({2'b00, integral_now}) + step;

    target_sum = exit_now ? $signed({2'b00, integral_now}) : $signed({2'b00, target_now});
  end

  // the acquisition step is added at the modulator input and kept out of I
  assign integral_next = saturate(integral_sum);
  assign target_next   = saturate(target_sum);
  assign modulator_sum = $signed({2'b00, integral_next}) + (band_step ? 20'sd0 : fine_offset);
  assign modulator_in  = saturate(modulator_sum);

  // first-order delta-sigma
  logic [10:0] sigma_delta_sum;
  logic [7:0]  fine_next;

  assign sigma_delta_sum = {1'b0, sigma_delta} + {1'b0, modulator_in[9:0]};
  assign fine_next = (modulator_in[17:10] == 8'd255) ? 8'd255
                   : modulator_in[17:10] + {7'd0, sigma_delta_sum[10]};

  // hold-off of the loss of lock and band code correction after a band step
  logic       loss_hold_next;
  logic [1:0] hold_changes_next;
  logic [7:0] hold_count_next;
  logic       correction_pending_next, correction_from_top_next, correction_ready;
  logic [17:0] integral_moved;
  logic [8:0]  moved_codes;

  always_comb begin
    loss_hold_next    = loss_hold;
    hold_changes_next = hold_changes;
    hold_count_next   = hold_count;
    if (band_step) begin
      loss_hold_next    = 1'b1;
      hold_changes_next = 2'd0;
      hold_count_next   = 8'd0;
    end else if (loss_hold) begin
      if (bb_changed) hold_changes_next = hold_changes + 2'd1;
      hold_count_next = hold_count + 8'd1;
      // a loop stuck on a rail at band 0 or 31 never reverses, so the hold-off also ends by count
      if (hold_changes_next == 2'd2 || hold_count_next == 8'(HOLD_LIMIT - 1))
        loss_hold_next = 1'b0;
    end

    correction_ready = correction_pending && !loss_hold && do_pi && tracking_now && !band_step;

    correction_pending_next  = correction_pending;
    correction_from_top_next = correction_from_top;
    if (band_step) begin
      correction_pending_next  = 1'b1;
      correction_from_top_next = at_top;
    end else if (lose_lock || correction_ready) begin
      correction_pending_next = 1'b0;
    end
  end

  // the settled distance of I from the end it left, rounded to whole codes
  assign integral_moved     = correction_from_top ? INTEGRAL_TOP - integral_now : integral_now;
  assign moved_codes        = {1'b0, integral_moved[17:10]} + {8'd0, integral_moved[9]};
  assign band_code_measured = (moved_codes == 9'd0) ? 8'd1
                            : (moved_codes > 9'd255) ? 8'd255 : moved_codes[7:0];

  assign band_code_valid = correction_ready;
  assign band_stepped    = band_step;

  // registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      from_preset         <= 1'b1;
      band_stored         <= '0;
      integral_stored     <= '0;
      target_stored       <= '0;
      fine_stored         <= '0;
      sigma_delta         <= '0;
      prop                <= PROP_REST;
      advance             <= 1'b0;
      retard              <= 1'b0;
      gear                <= COARSE;
      fine_locked         <= 1'b0;
      reading             <= 3'd0;
      decided             <= 1'b0;
      decided_bb          <= 1'b0;
      blank_count         <= 2'd0;
      kc_level            <= 3'd0;
      exit_high           <= 1'b0;
      shift_run           <= 2'd0;
      shift_run_advanced  <= 1'b0;
      exit_from_window    <= 1'b0;
      seen_inside         <= 1'b0;
      outside_count       <= 2'd0;
      previous_outside    <= 1'b0;
      hysteresis          <= 2'd0;
      level               <= 4'd0;
      dwell               <= 4'd0;
      last_bb_valid       <= 1'b0;
      last_bb             <= 1'b0;
      integral_held       <= 1'b0;
      one_sign_count      <= 4'd0;
      one_sign_valid      <= 1'b0;
      one_sign_bb         <= 1'b0;
      entry_integral      <= 1'b0;
      shift_seen          <= 1'b0;
      shift_advanced      <= 1'b0;
      crossed             <= 1'b0;
      loss_hold           <= 1'b0;
      hold_changes        <= 2'd0;
      hold_count          <= 8'd0;
      correction_pending  <= 1'b0;
      correction_from_top <= 1'b0;
      rail_count          <= 3'd0;
      rail_high           <= 1'b0;
    end else if (hold) begin
      from_preset         <= 1'b1;
      sigma_delta         <= '0;
      prop                <= PROP_REST;
      advance             <= 1'b0;
      retard              <= 1'b0;
      gear                <= COARSE;
      fine_locked         <= 1'b0;
      reading             <= 3'd0;
      decided             <= 1'b0;
      blank_count         <= 2'd0;
      kc_level            <= 3'd0;
      shift_run           <= 2'd0;
      exit_from_window    <= 1'b0;
      seen_inside         <= 1'b0;
      outside_count       <= 2'd0;
      previous_outside    <= 1'b0;
      hysteresis          <= 2'd0;
      level               <= 4'd0;
      dwell               <= 4'd0;
      last_bb_valid       <= 1'b0;
      integral_held       <= 1'b0;
      one_sign_count      <= 4'd0;
      one_sign_valid      <= 1'b0;
      one_sign_bb         <= 1'b0;
      entry_integral      <= 1'b0;
      shift_seen          <= 1'b0;
      crossed             <= 1'b0;
      loss_hold           <= 1'b0;
      correction_pending  <= 1'b0;
      rail_count          <= 3'd0;
    end else begin
      from_preset         <= 1'b0;
      band_stored         <= band_next;
      integral_stored     <= integral_next;
      target_stored       <= target_next;
      fine_stored         <= fine_next;
      sigma_delta         <= sigma_delta_sum[9:0];
      prop                <= prop_next;
      gear                <= gear_next;
      reading             <= reading_now;
      decided             <= 1'b1;
      decided_bb          <= bb;
      previous_outside    <= outside;
      rail_count          <= rail_count_next;
      rail_high           <= at_top;
      loss_hold           <= loss_hold_next;
      hold_changes        <= hold_changes_next;
      hold_count          <= hold_count_next;
      correction_pending  <= correction_pending_next;
      correction_from_top <= correction_from_top_next;

      // divider shift and blanking
      advance <= do_shift && codes_rise;
      retard  <= do_shift && !codes_rise;
      if (do_shift)
        blank_count <= 2'd2;
      else if (blank_count != 2'd0)
        blank_count <= blank_count - 2'd1;
      if (do_shift) begin
        if (shift_run == 2'd0 || shift_run_advanced != codes_rise)
          shift_run <= 2'd1;
        else if (shift_run == 2'd1)
          shift_run <= 2'd2;
        shift_run_advanced <= codes_rise;
      end else if (do_coarse || lose_lock || fine_locked) begin
        shift_run <= 2'd0;
      end
      if (do_shift) begin
        shift_seen     <= 1'b1;
        shift_advanced <= codes_rise;
      end else if (outside || fine_locked) begin
        shift_seen <= 1'b0;
      end
      crossed <= !fine_locked && inner && (crossed_now || reading_now == 3'd3);

      // coarse gain
      kc_level <= kc_level_next;
      if (exit_now) exit_high <= (reading_now == 3'd6);
      exit_from_window <= from_window_now;
      seen_inside      <= !lose_lock && (seen_inside || (acquiring && !outside));
      outside_count    <= !outside ? 2'd0 : exit_now ? 2'd1
                        : (outside_count == 2'd3) ? 2'd3 : outside_count + 2'd1;

      // fine lock
      if (lose_lock)
        fine_locked <= 1'b0;
      else if (!fine_locked && reading_now == 3'd3 && hysteresis == 2'd3)
        fine_locked <= 1'b1;
      if (!fine_locked && reading_now == 3'd3 && hysteresis != 2'd3)
        hysteresis <= hysteresis + 2'd1;
      else
        hysteresis <= 2'd0;

      // fine gear pair, started again on the reading where a shift lands, because bb changes
      // there with the shift and not with a zero crossing
      // the count of readings with one bb sign runs on through divider shifts and is cleared only
      // outside the window, because a frequency error that the shifts keep inside the window shows
      // as one bb sign over several short runs of fine gear
      integral_held <= do_pi && reversal;
      if (restart || band_step || blank_count == 2'd1) begin
        level          <= 4'd0;
        dwell          <= 4'd0;
        last_bb_valid  <= 1'b0;
        if (do_coarse || lose_lock || band_step) begin
          one_sign_count <= 4'd0;
          one_sign_valid <= 1'b0;
          entry_integral <= band_step;
        end
      end else if (do_pi) begin
        level          <= level_now;
        dwell          <= (level_now != level) ? 4'd0 : (dwell == 4'd15) ? dwell : dwell + 4'd1;
        last_bb_valid  <= 1'b1;
        last_bb        <= bb;
        one_sign_count <= back_off ? 4'd0 : one_sign_next;
        one_sign_valid <= 1'b1;
        one_sign_bb    <= bb;
        entry_integral <= entry_integral_now;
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
    if (rst_n && !hold) begin
      assert (prop != 6'd0 && prop != 6'd63) else $error("prop %0d out of range", prop);
      assert (n >= 5'd15 && n <= 5'd25) else $error("n %0d out of range", n);
      assert (gear != 2'd3) else $error("illegal gear");
      assert (!(advance && retard)) else $error("advance and retard together");
      assert (!((advance || retard) && (shift_history[0] || shift_history[1])))
        else $error("divider shift within two readings of the last one");
      assert (!((advance || retard) && fine_locked)) else $error("divider shift while fine-locked");
      assert (!(fine_locked && gear == ACCELERATION)) else $error("acceleration while fine-locked");
      assert (prop == PROP_REST || gear == FINE) else $error("prop off rest outside PI");
      assert (kc_level <= 3'd4) else $error("KC level %0d", kc_level);
      assert (!(do_shift && !restore && !midpoint && !frequency_shift && integral_next != integral_now))
        else $error("divider shift moved I");
      assert (!(fine_prop && do_pi && prop_next != PROP_REST))
        else $error("both proportional paths in one decision");
      assert (band_next == band_now || (fine_locked && !lose_lock))
        else $error("band step from %0d to %0d outside fine lock", band_now, band_next);
    end
  end
`endif

endmodule
