module gista_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hold,
  input  logic       clear_lost,
  input  logic       decided,
  input  logic [2:0] reading,
  input  logic       bb,
  input  logic [1:0] gear,
  input  logic       fine_locked,
  input  logic       loss_hold,
  input  logic [7:0] lock_count,
  input  logic [7:0] loss_count,
  output logic       locked,
  output logic       lost
);

  localparam logic [1:0] FINE = 2'd2;

  logic       last_bb_valid, last_bb;
  logic [1:0] bb_changes;
  logic [7:0] inside_run, outside_run;

  logic       in_fine, in_slices, bb_changed, armed;
  logic [1:0] bb_changes_next;
  logic [7:0] lock_needed, loss_needed;

  always_comb begin
    in_fine    = (gear == FINE);
    in_slices     = (reading >= 3'd2) && (reading <= 3'd4);
    bb_changed = in_fine && last_bb_valid && (bb != last_bb);

    bb_changes_next = bb_changes;
    if (!in_fine)
      bb_changes_next = 2'd0;
    else if (bb_changed && bb_changes != 2'd2)
      bb_changes_next = bb_changes + 2'd1;
    armed = (bb_changes_next == 2'd2);

    lock_needed = (lock_count == 8'd0) ? 8'd1 : lock_count;
    loss_needed = (loss_count == 8'd0) ? 8'd1 : loss_count;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked        <= 1'b0;
      lost          <= 1'b0;
      last_bb_valid <= 1'b0;
      last_bb       <= 1'b0;
      bb_changes    <= 2'd0;
      inside_run    <= 8'd0;
      outside_run   <= 8'd0;
    end else begin
      if (clear_lost)
        lost <= 1'b0;

      if (hold) begin
        locked        <= 1'b0;
        last_bb_valid <= 1'b0;
        bb_changes    <= 2'd0;
        inside_run    <= 8'd0;
        outside_run   <= 8'd0;
      end else if (decided) begin
        last_bb_valid <= in_fine;
        last_bb       <= bb;
        bb_changes    <= bb_changes_next;

        if (!locked) begin
          outside_run <= 8'd0;
          if (armed && in_slices && fine_locked) begin
            if (inside_run + 8'd1 >= lock_needed) begin
              locked     <= 1'b1;
              inside_run <= 8'd0;
            end else begin
              inside_run <= inside_run + 8'd1;
            end
          end else begin
            inside_run <= 8'd0;
          end
        end else begin
          inside_run <= 8'd0;
          // after a band step the loop may cross the window edges until bb has reversed twice
          if (!fine_locked || (!in_slices && !loss_hold && outside_run + 8'd1 >= loss_needed)) begin
            locked      <= 1'b0;
            lost        <= 1'b1;
            outside_run <= 8'd0;
          end else if (!in_slices && !loss_hold) begin
            outside_run <= outside_run + 8'd1;
          end else begin
            outside_run <= 8'd0;
          end
        end
      end
    end
  end

`ifndef SYNTHESIS
  always @(posedge clk) begin
    if (rst_n && !hold && decided)
      assert (!(locked && gear != FINE && fine_locked)) else $error("locked outside fine gear");
  end
`endif

endmodule
