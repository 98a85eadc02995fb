module jasfab_ctrl #(
  parameter int REACH_Q8 = 18
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        cnt_clk,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [2:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        upd,
  input  logic        dnd,
  input  logic        inwin,

  output logic [4:0]  b,
  output logic [3:0]  t,
  output logic [1:0]  dz,
  output logic [3:0]  p,
  output logic        ext,
  output logic        en_bias,
  output logic        en_sspd,
  output logic        en_fll,
  output logic        pre,
  output logic        kick,
  output logic        lock
);

  localparam int WIDTH = 12;

  logic             ref_rst_n;
  logic             cnt_rst_n;

  logic             enable;
  logic             start;
  logic             auto_recal;
  logic [4:0]       n;
  logic [3:0]       trim_base;
  logic [3:0]       trim_slope;
  logic             cp_override;
  logic [4:0]       band_setting;
  logic             band_override;
  logic [1:0]       dz_acquire;
  logic [1:0]       dz_hold;

  logic             search_start;
  logic             search_abort;
  logic [4:0]       search_band;
  logic             search_done;
  logic             search_fail;
  logic [4:0]       search_n;
  logic             count_start;
  logic             count_long;
  logic             count_done;
  logic [WIDTH-1:0] count;

  logic             upd_seen;
  logic             dnd_seen;
  logic             inwin_sync;
  logic             tracking;
  logic             loss;
  logic             cal_done;
  logic             cal_error;
  logic             timeout;
  logic [1:0]       recals;
  logic [2:0]       state;

  // resets, asserted at once and released on each clock
  jasfab_reset_sync u_ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_n_sync (ref_rst_n)
  );

  jasfab_reset_sync u_cnt_reset (
    .clk        (cnt_clk),
    .rst_n      (rst_n),
    .rst_n_sync (cnt_rst_n)
  );

  // asynchronous inputs
  jasfab_pulse_catch u_upd (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .pulse (upd),
    .seen  (upd_seen)
  );

  jasfab_pulse_catch u_dnd (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .pulse (dnd),
    .seen  (dnd_seen)
  );

  jasfab_sync u_inwin (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (inwin),
    .q     (inwin_sync)
  );

  jasfab_regs #(.WIDTH(WIDTH)) u_regs (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .enable        (enable),
    .start         (start),
    .auto_recal    (auto_recal),
    .n             (n),
    .trim_base     (trim_base),
    .trim_slope    (trim_slope),
    .cp_override   (cp_override),
    .band_setting  (band_setting),
    .band_override (band_override),
    .dz_acquire    (dz_acquire),
    .dz_hold       (dz_hold),
    .lock          (lock),
    .loss          (loss),
    .timeout       (timeout),
    .n_run         (search_n),
    .recals        (recals),
    .state         (state),
    .cal_done      (cal_done),
    .cal_error     (cal_error),
    .band          (b),
    .cp_trim       (t),
    .count         (count)
  );

  jasfab_seq u_seq (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .enable        (enable),
    .start         (start),
    .auto_recal    (auto_recal),
    .n             (n),
    .trim_base     (trim_base),
    .trim_slope    (trim_slope),
    .cp_override   (cp_override),
    .band_setting  (band_setting),
    .band_override (band_override),
    .dz_acquire    (dz_acquire),
    .dz_hold       (dz_hold),
    .search_start  (search_start),
    .search_abort  (search_abort),
    .search_band   (search_band),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .search_n      (search_n),
    .helper_pulse  (upd_seen || dnd_seen),
    .tracking      (tracking),
    .lock          (lock),
    .loss          (loss),
    .cal_done      (cal_done),
    .cal_error     (cal_error),
    .timeout       (timeout),
    .recals        (recals),
    .state_code    (state),
    .b             (b),
    .t             (t),
    .dz            (dz),
    .p             (p),
    .ext           (ext),
    .en_bias       (en_bias),
    .en_sspd       (en_sspd),
    .en_fll        (en_fll),
    .pre           (pre),
    .kick          (kick)
  );

  jasfab_search #(.WIDTH(WIDTH), .REACH_Q8(REACH_Q8)) u_search (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (search_start),
    .abort       (search_abort),
    .n           (search_n),
    .count_start (count_start),
    .count_long  (count_long),
    .count_done  (count_done),
    .count       (count),
    .band        (search_band),
    .done        (search_done),
    .fail        (search_fail)
  );

  jasfab_counter #(.WIDTH(WIDTH)) u_counter (
    .ref_clk     (ref_clk),
    .rst_n       (ref_rst_n),
    .cnt_clk     (cnt_clk),
    .cnt_rst_n   (cnt_rst_n),
    .start       (count_start),
    .long_window (count_long),
    .abort       (search_abort),
    .done        (count_done),
    .count       (count)
  );

  jasfab_lockmon u_lockmon (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .active       (tracking),
    .inwin        (inwin_sync),
    .helper_pulse (upd_seen || dnd_seen),
    .lock         (lock),
    .loss         (loss)
  );

endmodule
