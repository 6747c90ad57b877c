`timescale 1ns / 1ps

module tb_lock_detect;

  localparam logic [1:0] COARSE       = 2'd0;
  localparam logic [1:0] ACCELERATION = 2'd1;
  localparam logic [1:0] FINE         = 2'd2;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       hold = 1'b0;
  logic       clear_lost = 1'b0;
  logic       decided = 1'b0;
  logic [2:0] reading = 3'd3;
  logic       bb = 1'b0;
  logic [1:0] gear = FINE;
  logic       fine_locked = 1'b1;
  logic       loss_hold = 1'b0;
  logic [7:0] lock_count = 8'd32;
  logic [7:0] loss_count = 8'd4;
  logic       locked;
  logic       lost;

  gista_lock_detect dut (.*);

  always #2 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  // one decision of the loop filter, as its registered outputs show it
  task automatic reading_of(input int value, input logic b = 1'b0, input logic [1:0] g = FINE);
    @(negedge clk);
    decided = 1'b1;
    reading = 3'(value);
    bb = b;
    gear = g;
    @(posedge clk);
    #0.5;
  endtask

  task automatic idle_edge();
    @(negedge clk);
    decided = 1'b0;
    @(posedge clk);
    #0.5;
  endtask

  task automatic restart();
    @(negedge clk);
    rst_n = 1'b0;
    decided = 1'b0;
    fine_locked = 1'b1;
    loss_hold = 1'b0;
    #0.5;
    rst_n = 1'b1;
  endtask

  // two reversals of bb in fine gear, both inside slice 3
  task automatic arm();
    reading_of(3, 1'b0);
    reading_of(3, 1'b1);
    reading_of(3, 1'b0);
  endtask

  task automatic run_inside(input int count, input logic b = 1'b0);
    for (int k = 0; k < count; k++) reading_of(2 + k % 3, b);
  endtask

  bit ok;

  initial begin
    rst_n = 1'b0;
    #0.5;
    check(!$isunknown(locked) && !$isunknown(lost) && !locked && !lost, "reset values");
    rst_n = 1'b1;

    // no lock before bb has changed sign twice in fine gear (R2-2)
    ok = 1'b1;
    for (int k = 0; k < 100; k++) begin
      reading_of(3, 1'b0);
      ok &= !locked;
    end
    check(ok, "100 slice-3 readings without a reversal do not lock");
    reading_of(3, 1'b1);
    run_inside(40, 1'b1);
    check(!locked, "one reversal does not arm the count");

    // lock on the 32nd reading counted from the second reversal
    restart();
    reading_of(3, 1'b0);
    reading_of(3, 1'b1);
    ok = 1'b1;
    reading_of(4, 1'b0);
    for (int k = 1; k < 31; k++) begin
      reading_of(2 + k % 3, 1'b0);
      ok &= !locked;
    end
    check(ok && !locked, "31 readings after arming do not lock");
    reading_of(2, 1'b1);
    check(locked && !lost, "32 readings in slices 2 to 4 lock");

    // a reading outside slices 2 to 4 restarts the count
    restart();
    arm();
    run_inside(20);
    reading_of(1, 1'b0);
    run_inside(31);
    check(!locked, "slice 1 restarts the count");
    run_inside(1);
    check(locked, "32 readings after the restart lock");

    // decisions only count
    restart();
    arm();
    run_inside(16);
    for (int k = 0; k < 40; k++) idle_edge();
    run_inside(14);
    check(!locked, "edges without a decision do not count");
    run_inside(1);
    check(locked, "lock after 32 decisions spread over idle edges");

    // leaving fine gear disarms
    restart();
    arm();
    run_inside(10);
    reading_of(2, 1'b0, ACCELERATION);
    run_inside(40);
    check(!locked, "acceleration disarms until two new reversals");
    restart();
    arm();
    reading_of(2, 1'b0, ACCELERATION);
    arm();
    run_inside(31);
    check(locked, "rearmed after two new reversals");

    // fine_locked must be set as well
    restart();
    fine_locked = 1'b0;
    arm();
    run_inside(40);
    check(!locked, "no lock without fine_locked");

    // loss of lock after loss_count readings outside slices 2 to 4, sticky lost
    restart();
    arm();
    run_inside(31);
    check(locked, "locked for the loss cases");
    reading_of(1);
    reading_of(5);
    reading_of(0);
    check(locked && !lost, "three readings outside keep lock");
    reading_of(3);
    reading_of(6);
    reading_of(6);
    reading_of(1);
    check(locked, "the outside count restarts inside");
    reading_of(5);
    check(!locked && lost, "four outside readings in a row lose lock");
    arm();
    run_inside(31);
    check(locked && lost, "lost stays set after relock");
    @(negedge clk);
    clear_lost = 1'b1;
    @(negedge clk);
    clear_lost = 1'b0;
    check(locked && !lost, "clear_lost clears the sticky bit");

    // fine_locked falling drops lock at once
    @(negedge clk);
    fine_locked = 1'b0;
    reading_of(3, 1'b0, COARSE);
    check(!locked && lost, "loss of fine lock drops lock");

    // hold-off after a band step
    restart();
    arm();
    run_inside(31);
    loss_hold = 1'b1;
    for (int k = 0; k < 10; k++) reading_of(k % 2 ? 6 : 0, 1'(k % 2));
    check(locked && !lost, "outside readings in the hold-off keep lock");
    loss_hold = 1'b0;
    for (int k = 0; k < 4; k++) reading_of(1);
    check(!locked && lost, "loss counted again after the hold-off");

    // counts from LOCKCFG
    restart();
    lock_count = 8'd8;
    loss_count = 8'd1;
    arm();
    run_inside(7);
    check(locked, "lock count of 8");
    reading_of(1);
    check(!locked, "loss count of 1");
    restart();
    lock_count = 8'd0;
    loss_count = 8'd0;
    arm();
    check(locked, "lock count of 0 acts as 1");
    reading_of(0);
    check(!locked, "loss count of 0 acts as 1");
    lock_count = 8'd32;
    loss_count = 8'd4;

    // hold drops lock without setting lost
    restart();
    arm();
    run_inside(31);
    @(negedge clk);
    hold = 1'b1;
    @(posedge clk);
    #0.5;
    hold = 1'b0;
    check(!locked && !lost, "hold drops lock without loss");
    run_inside(40);
    check(!locked, "hold disarms the count");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
