module gista_apb (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        enable,
  output logic        start,
  output logic        override,
  output logic [4:0]  target_n,
  output logic [7:0]  dco_wait,
  output logic [7:0]  lock_count,
  output logic [7:0]  loss_count,
  output logic        clear_lost,

  input  logic [2:0]  state,
  input  logic        locked,
  input  logic        lost,
  input  logic [1:0]  error,
  input  logic        finished,
  input  logic        fine_locked,
  input  logic [1:0]  gear,

  input  logic [4:0]  band,
  input  logic [7:0]  fine,
  input  logic [5:0]  prop,
  output logic [4:0]  band_preset,
  output logic [7:0]  fine_preset,

  output logic [3:0]  kp,
  output logic [3:0]  ki_shift,
  output logic [3:0]  acq_kp,
  output logic [3:0]  acq_ki,
  output logic [7:0]  band_code,

  input  logic        trim_load,
  input  logic [4:0]  trim_band,
  input  logic [7:0]  trim_fine,
  input  logic [3:0]  trim_kp,
  input  logic [3:0]  trim_ki_shift,
  input  logic [3:0]  trim_acq_kp,
  input  logic [3:0]  trim_acq_ki,
  input  logic [7:0]  trim_band_code,
  input  logic        band_code_load,
  input  logic [7:0]  band_code_measured,

  input  logic [10:0] count_low,
  input  logic [10:0] count_high
);

  localparam logic [5:0] CTRL    = 6'h00;
  localparam logic [5:0] STATUS  = 6'h01;
  localparam logic [5:0] CODES   = 6'h02;
  localparam logic [5:0] TRIM    = 6'h03;
  localparam logic [5:0] COUNTS  = 6'h04;
  localparam logic [5:0] LOCKCFG = 6'h05;

  logic [5:0] word;
  logic       mapped, write, write_ctrl, write_status, write_codes, write_trim, write_lockcfg;

  assign word    = paddr[7:2];
  assign mapped  = (paddr[1:0] == 2'b00) && (word <= LOCKCFG);
  assign pready  = 1'b1;
  assign pslverr = psel && penable && !mapped;

  assign write         = psel && penable && pwrite && mapped;
  assign write_ctrl    = write && word == CTRL;
  assign write_status  = write && word == STATUS;
  assign write_codes   = write && word == CODES && override;
  assign write_trim    = write && word == TRIM && override;
  assign write_lockcfg = write && word == LOCKCFG;

  // start and the lost clear act on the write itself, so the sequencer leaves idle on that edge
  assign start      = write_ctrl && pwdata[1] && pwdata[0];
  assign clear_lost = write_status && pwdata[4];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      override    <= 1'b0;
      target_n    <= 5'd20;
      dco_wait    <= 8'd16;
      lock_count  <= 8'd32;
      loss_count  <= 8'd4;
      band_preset <= 5'd15;
      fine_preset <= 8'd128;
      kp          <= 4'd12;
      ki_shift    <= 4'd8;
      acq_kp      <= 4'd6;
      acq_ki      <= 4'd6;
      band_code   <= 8'd176;
    end else begin
      if (write_ctrl) begin
        enable   <= pwdata[0];
        override <= pwdata[2];
        target_n <= pwdata[7:3];
        dco_wait <= pwdata[15:8];
      end
      if (write_lockcfg) begin
        lock_count <= pwdata[7:0];
        loss_count <= pwdata[15:8];
      end

      // calibration results, then writes under override
      if (trim_load) begin
        band_preset <= trim_band;
        fine_preset <= trim_fine;
        kp          <= trim_kp;
        ki_shift    <= trim_ki_shift;
        acq_kp      <= trim_acq_kp;
        acq_ki      <= trim_acq_ki;
        band_code   <= trim_band_code;
      end
      if (write_codes) begin
        band_preset <= pwdata[4:0];
        fine_preset <= pwdata[15:8];
      end
      if (write_trim) begin
        kp       <= pwdata[3:0];
        ki_shift <= pwdata[7:4];
        acq_kp   <= pwdata[11:8];
        acq_ki   <= pwdata[15:12];
      end

      // the loop's own correction wins over a write in the same cycle
      if (band_code_load)
        band_code <= band_code_measured;
      else if (write_trim)
        band_code <= pwdata[23:16];
    end
  end

  always_comb begin
    prdata = '0;
    if (psel && mapped) begin
      case (word)
        CTRL:    prdata = {16'd0, dco_wait, target_n, override, 1'b0, enable};
        STATUS:  prdata = {21'd0, finished, gear, fine_locked, error, lost, locked, state};
        CODES:   prdata = {10'd0, prop, fine, 3'd0, band};
        TRIM:    prdata = {8'd0, band_code, acq_ki, acq_kp, ki_shift, kp};
        COUNTS:  prdata = {5'd0, count_high, 5'd0, count_low};
        LOCKCFG: prdata = {16'd0, loss_count, lock_count};
        default: prdata = '0;
      endcase
    end
  end

endmodule
