module gista_ctrl #(
  parameter int LOCK_TIMEOUT = 750,
  // prop unit in 2^-10 fine LSB, 1024 u / L for the prop unit u and the fine LSB L at tt
  parameter int PROP_UNIT    = 41,
  // kp = q KP_SCALE / 4096 for a 0.96 ps step, 15.67 L / u, because q measures L and not u
  parameter int KP_SCALE     = 394,
  // acq_kp = q ACQ_SCALE / 4096 fine LSB for a 12 ps step, 65280 x 3e-3 at any L
  parameter int ACQ_SCALE    = 196,
  // least kp 2^ki, 179.4 L / u, which keeps the proportional step 179 times the integral step
  parameter int KI_PRODUCT   = 4514
) (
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

  input  logic [5:0]  s,
  input  logic        bb,
  input  logic [10:0] count,

  output logic        en,
  output logic        rstdiv,
  output logic        rstwin,
  output logic        gate,
  output logic        rstcnt,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [5:0]  prop,
  output logic [4:0]  n,

  output logic [1:0]  gear,
  output logic        fine_locked,
  output logic        locked,
  output logic [2:0]  reading,
  output logic [17:0] integral,
  output logic [2:0]  state,
  output logic        decided,
  output logic [3:0]  level
);

  // registers
  logic        enable, start, override, clear_lost;
  logic [4:0]  target_n;
  logic [7:0]  dco_wait, lock_count, loss_count;
  logic [4:0]  band_preset;
  logic [7:0]  fine_preset;
  logic [3:0]  kp, ki_shift, acq_kp, acq_ki;
  logic [7:0]  band_code;
  logic [1:0]  error;
  logic        lost, finished;

  // sequencer and count engine
  logic        search_start, search_done, search_range_error, search_count_error;
  logic        trim_start, trim_done, trim_error;
  logic        request, request_short, request_long;
  logic [4:0]  request_band;
  logic [7:0]  request_fine;
  logic        count_done, count_failed;
  logic [10:0] count_value;
  logic        loop_hold, restart, calibrating;
  logic [4:0]  count_band;
  logic [7:0]  count_fine;

  // search and trim
  logic        search_request, search_request_short, trim_request;
  logic [4:0]  search_request_band, trim_request_band, search_band;
  logic [7:0]  search_request_fine, trim_request_fine;
  logic [4:0]  trim_band;
  logic [7:0]  trim_code, trim_band_code;
  logic [3:0]  trim_kp, trim_ki_shift, trim_acq_kp, trim_acq_ki;
  logic [10:0] count_low, count_high;

  // loop
  logic [4:0]  loop_band;
  logic [5:0]  loop_prop;
  logic [7:0]  loop_fine;
  logic        decided_bb, tracking, loss_hold, band_stepped, band_code_valid;
  logic [7:0]  band_code_measured;

  gista_apb registers (
    .clk                (clk),
    .rst_n              (rst_n),
    .psel               (psel),
    .penable            (penable),
    .pwrite             (pwrite),
    .paddr              (paddr),
    .pwdata             (pwdata),
    .prdata             (prdata),
    .pready             (pready),
    .pslverr            (pslverr),
    .enable             (enable),
    .start              (start),
    .override           (override),
    .target_n           (target_n),
    .dco_wait           (dco_wait),
    .lock_count         (lock_count),
    .loss_count         (loss_count),
    .clear_lost         (clear_lost),
    .state              (state),
    .locked             (locked),
    .lost               (lost),
    .error              (error),
    .finished           (finished),
    .fine_locked        (fine_locked),
    .gear               (gear),
    .band               (band),
    .fine               (fine),
    .prop               (prop),
    .band_preset        (band_preset),
    .fine_preset        (fine_preset),
    .kp                 (kp),
    .ki_shift           (ki_shift),
    .acq_kp             (acq_kp),
    .acq_ki             (acq_ki),
    .band_code          (band_code),
    .trim_load          (trim_done && !trim_error),
    .trim_band          (trim_band),
    .trim_fine          (trim_code),
    .trim_kp            (trim_kp),
    .trim_ki_shift      (trim_ki_shift),
    .trim_acq_kp        (trim_acq_kp),
    .trim_acq_ki        (trim_acq_ki),
    .trim_band_code     (trim_band_code),
    .band_code_load     (band_code_valid),
    .band_code_measured (band_code_measured),
    .count_low          (count_low),
    .count_high         (count_high)
  );

  // only one of search and trim counts at a time
  assign request       = search_request || trim_request;
  assign request_band  = search_request ? search_request_band : trim_request_band;
  assign request_fine  = search_request ? search_request_fine : trim_request_fine;
  assign request_short = search_request && search_request_short;
  assign request_long  = trim_request;

  gista_sequencer #(.LOCK_TIMEOUT(LOCK_TIMEOUT)) sequencer (
    .clk                (clk),
    .rst_n              (rst_n),
    .enable             (enable),
    .start              (start),
    .override           (override),
    .target_n           (target_n),
    .dco_wait           (dco_wait),
    .search_start       (search_start),
    .search_done        (search_done),
    .search_range_error (search_range_error),
    .search_count_error (search_count_error),
    .trim_start         (trim_start),
    .trim_done          (trim_done),
    .trim_error         (trim_error),
    .request            (request),
    .request_band       (request_band),
    .request_fine       (request_fine),
    .request_short      (request_short),
    .request_long       (request_long),
    .count_done         (count_done),
    .count_value        (count_value),
    .count_failed       (count_failed),
    .count              (count),
    .locked             (locked),
    .loop_hold          (loop_hold),
    .restart            (restart),
    .en                 (en),
    .rstdiv             (rstdiv),
    .rstwin             (rstwin),
    .gate               (gate),
    .rstcnt             (rstcnt),
    .calibrating        (calibrating),
    .count_band         (count_band),
    .count_fine         (count_fine),
    .state              (state),
    .error              (error),
    .finished           (finished)
  );

  gista_band_search search (
    .clk           (clk),
    .rst_n         (rst_n),
    .start         (search_start),
    .target_n      (target_n),
    .request       (search_request),
    .request_short (search_request_short),
    .request_band  (search_request_band),
    .request_fine  (search_request_fine),
    .count_done    (count_done),
    .count_value   (count_value),
    .count_failed  (count_failed),
    .done          (search_done),
    .range_error   (search_range_error),
    .count_error   (search_count_error),
    .band          (search_band)
  );

  gista_trim #(
    .KP_SCALE   (KP_SCALE),
    .ACQ_SCALE  (ACQ_SCALE),
    .KI_PRODUCT (KI_PRODUCT)
  ) trim (
    .clk            (clk),
    .rst_n          (rst_n),
    .start          (trim_start),
    .band_start     (search_band),
    .target_n       (target_n),
    .ceiling        (5'd31),
    .band_code_kept (band_code),
    .request        (trim_request),
    .request_band   (trim_request_band),
    .request_fine   (trim_request_fine),
    .count_done     (count_done),
    .count_value    (count_value),
    .count_failed   (count_failed),
    .done           (trim_done),
    .error          (trim_error),
    .band           (trim_band),
    .code           (trim_code),
    .kp             (trim_kp),
    .ki_shift       (trim_ki_shift),
    .acq_kp         (trim_acq_kp),
    .acq_ki         (trim_acq_ki),
    .band_code      (trim_band_code),
    .count_low      (count_low),
    .count_high     (count_high)
  );

  gista_loop_filter #(.PROP_UNIT(PROP_UNIT)) loop_filter (
    .clk                (clk),
    .rst_n              (rst_n),
    .hold               (loop_hold),
    .window             (s),
    .bb                 (bb),
    .band_preset        (band_preset),
    .code_preset        (fine_preset),
    .kp                 (kp),
    .ki_shift           (ki_shift),
    .acq_kp             (acq_kp),
    .acq_ki             (acq_ki),
    .n_nominal          (target_n),
    .band_code          (band_code),
    .band               (loop_band),
    .fine               (loop_fine),
    .prop               (loop_prop),
    .n                  (n),
    .gear               (gear),
    .fine_locked        (fine_locked),
    .reading            (reading),
    .integral           (integral),
    .decided            (decided),
    .decided_bb         (decided_bb),
    .level              (level),
    .tracking           (tracking),
    .loss_hold          (loss_hold),
    .band_stepped       (band_stepped),
    .band_code_valid    (band_code_valid),
    .band_code_measured (band_code_measured)
  );

  gista_lock_detect lock_detect (
    .clk         (clk),
    .rst_n       (rst_n),
    .hold        (loop_hold),
    .clear_lost  (clear_lost || restart),
    .decided     (decided),
    .reading     (reading),
    .bb          (decided_bb),
    .gear        (gear),
    .fine_locked (fine_locked),
    .loss_hold   (loss_hold),
    .lock_count  (lock_count),
    .loss_count  (loss_count),
    .locked      (locked),
    .lost        (lost)
  );

  // DCO codes
  assign band = calibrating ? count_band : loop_band;
  assign fine = calibrating ? count_fine : loop_fine;
  assign prop = calibrating ? 6'd32 : loop_prop;

`ifndef SYNTHESIS
  always @(posedge clk) begin
    if (rst_n) begin
      assert (rstdiv || (n >= 5'd15 && n <= 5'd25)) else $error("divider runs at n %0d", n);
      assert (prop >= 6'd1 && prop <= 6'd62) else $error("prop at %0d", prop);
    end
  end
`endif

endmodule
