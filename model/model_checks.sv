`timescale 1ps/1fs

// assertions on the controller's outputs while the model runs
module model_checks (
  input logic        clk,
  input logic        rst_n,
  input logic [2:0]  state,
  input logic [1:0]  gear,
  input logic        fine_locked,
  input logic [4:0]  target_n,
  input logic [4:0]  n,
  input logic [4:0]  band,
  input logic [7:0]  fine,
  input logic [5:0]  prop,
  input logic [17:0] integral
);

  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] LOCKED  = 3'd5;

  logic [4:0] n_before = 5'd0;
  logic       running_before = 1'b0;

  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b1) begin
      assert (!$isunknown({state, gear, fine_locked, n, band, fine, prop, integral}))
        else $error("model: unknown controller output at %t", $realtime);
      assert (gear != 2'd3) else $error("model: gear 3 at %t", $realtime);
      assert (prop >= 6'd1 && prop <= 6'd62) else $error("model: prop %0d at %t", prop, $realtime);
      assert (integral <= {8'd255, 10'h3ff}) else $error("model: integral %0d at %t", integral, $realtime);

      // a divider shift lasts one reference period and moves n by one
      if (state == ACQUIRE || state == LOCKED) begin
        assert (n == target_n || n == target_n + 5'd1 || n == target_n - 5'd1)
          else $error("model: n = %0d with target %0d at %t", n, target_n, $realtime);
        if (running_before && n_before != target_n)
          assert (n == target_n) else $error("model: shift held two periods at %t", $realtime);
        if (fine_locked) assert (n == target_n) else $error("model: shift while fine-locked at %t", $realtime);
      end
      n_before = n;
      running_before = (state == ACQUIRE || state == LOCKED);
    end
  end

endmodule
