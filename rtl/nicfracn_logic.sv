// nicfracn logic top

module nicfracn_logic #(
  parameter logic [4:0]  RESET_NINT       = 5'd24,
  parameter logic [15:0] RESET_NUM        = 16'd23,
  parameter logic [15:0] RESET_DEN        = 16'd50,
  parameter logic [15:0] RESET_SEED       = 16'd15,
  parameter logic [9:0]  RESET_LOCK_COUNT = 10'd640,
  parameter logic [5:0]  RESET_DROP_COUNT = 6'd4,
  parameter logic [95:0] PUMP_TABLE       = {{2{3'd5}}, {30{3'd4}}}
) (
  input  logic        rst_n,

  // Reference domain
  input  logic        ref_clk,
  input  logic        in_window,
  input  logic        tune_low,
  input  logic        tune_high,
  input  logic [11:0] count,
  output logic        count_window,
  output logic        count_clear,
  output logic        en_bias,
  output logic        en_vco,
  output logic        en_cp,
  output logic        offset_en,
  output logic        preset,
  output logic        div_hold,
  output logic [4:0]  band,
  output logic [2:0]  pump_code,

  // Divider domain
  input  logic        div_clk,
  output logic [4:0]  ratio,

  // APB
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        lock,
  output logic        lock_lost
);

  localparam logic [4:0] RESET_BAND = 5'd16;
  localparam logic [2:0] RESET_PUMP = 3'b100;

  logic rst_ref_n, rst_pclk_n;
  logic enable, auto_relock;
  logic set_req, set_ack_reference, set_ack_divider;
  logic [4:0] set_nint, set_band;
  logic [15:0] set_num, set_den, set_seed;
  logic set_offset_en, set_band_force;
  logic [2:0] set_pump;
  logic [9:0] set_lock_count;
  logic [5:0] set_drop_count;
  logic sequencer_en_cp, sequencer_preset;
  logic force_search, ref_lost, ref_lost_ack;
  logic [1:0] ref_beat;
  logic [7:0] period_gray;
  logic [3:0] state_code;
  logic sequencer_locked, cal_fail, loss_toggle, timeout_toggle;
  logic [3:0] status_state;
  logic status_locked, status_cal_fail, status_loss, status_timeout;
  logic [4:0] status_band;
  logic [2:0] status_pump;

  // Release reset in each domain
  reset_sync reference_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_ref_n));
  reset_sync register_reset (.clk(pclk), .rst_n(rst_n), .rst_n_sync(rst_pclk_n));

  // Registers on pclk
  registers #(
    .RESET_NINT       (RESET_NINT),
    .RESET_NUM        (RESET_NUM),
    .RESET_DEN        (RESET_DEN),
    .RESET_SEED       (RESET_SEED),
    .RESET_LOCK_COUNT (RESET_LOCK_COUNT),
    .RESET_DROP_COUNT (RESET_DROP_COUNT),
    .RESET_BAND       (RESET_BAND),
    .RESET_PUMP       (RESET_PUMP)
  ) register_file (
    .pclk              (pclk),
    .rst_n             (rst_pclk_n),
    .psel              (psel),
    .penable           (penable),
    .pwrite            (pwrite),
    .paddr             (paddr),
    .pwdata            (pwdata),
    .prdata            (prdata),
    .pready            (pready),
    .pslverr           (pslverr),
    .enable            (enable),
    .auto_relock       (auto_relock),
    .set_req           (set_req),
    .set_nint          (set_nint),
    .set_num           (set_num),
    .set_den           (set_den),
    .set_seed          (set_seed),
    .set_offset_en     (set_offset_en),
    .set_band_force    (set_band_force),
    .set_band          (set_band),
    .set_pump          (set_pump),
    .set_lock_count    (set_lock_count),
    .set_drop_count    (set_drop_count),
    .set_ack_reference (set_ack_reference),
    .set_ack_divider   (set_ack_divider),
    .state_code        (status_state),
    .sequencer_locked  (status_locked),
    .cal_fail          (status_cal_fail),
    .loss_toggle       (status_loss),
    .timeout_toggle    (status_timeout),
    .chosen_band       (status_band),
    .chosen_pump       (status_pump),
    .ref_lost          (ref_lost),
    .lock              (lock),
    .lock_lost         (lock_lost)
  );

  // Sequencer on the reference
  sequencer #(
    .RESET_NINT       (RESET_NINT),
    .RESET_NUM        (RESET_NUM),
    .RESET_DEN        (RESET_DEN),
    .RESET_LOCK_COUNT (RESET_LOCK_COUNT),
    .RESET_DROP_COUNT (RESET_DROP_COUNT),
    .RESET_BAND       (RESET_BAND),
    .RESET_PUMP       (RESET_PUMP),
    .PUMP_TABLE       (PUMP_TABLE)
  ) control (
    .clk            (ref_clk),
    .rst_n          (rst_ref_n),
    .enable         (enable),
    .auto_relock    (auto_relock),
    .set_req        (set_req),
    .set_nint       (set_nint),
    .set_num        (set_num),
    .set_den        (set_den),
    .set_offset_en  (set_offset_en),
    .set_band_force (set_band_force),
    .set_band       (set_band),
    .set_pump       (set_pump),
    .set_lock_count (set_lock_count),
    .set_drop_count (set_drop_count),
    .set_ack        (set_ack_reference),
    .count          (count),
    .in_window      (in_window),
    .tune_low       (tune_low),
    .tune_high      (tune_high),
    .count_window   (count_window),
    .count_clear    (count_clear),
    .en_bias        (en_bias),
    .en_vco         (en_vco),
    .en_cp          (sequencer_en_cp),
    .offset_en      (offset_en),
    .preset         (sequencer_preset),
    .div_hold       (div_hold),
    .band           (band),
    .pump_code      (pump_code),
    .period_gray    (period_gray),
    .ref_lost       (ref_lost),
    .force_search   (force_search),
    .ref_beat       (ref_beat),
    .ref_lost_ack   (ref_lost_ack),
    .state_code     (state_code),
    .locked         (sequencer_locked),
    .cal_fail       (cal_fail),
    .loss_toggle    (loss_toggle),
    .timeout_toggle (timeout_toggle)
  );

  // Modulator, ratio and reference monitor on the divider clock
  divider_domain #(
    .RESET_NINT (RESET_NINT),
    .RESET_NUM  (RESET_NUM),
    .RESET_DEN  (RESET_DEN),
    .RESET_SEED (RESET_SEED)
  ) divider (
    .div_clk      (div_clk),
    .rst_n        (rst_n),
    .set_req      (set_req),
    .set_nint     (set_nint),
    .set_num      (set_num),
    .set_den      (set_den),
    .set_seed     (set_seed),
    .set_ack      (set_ack_divider),
    .force_search (force_search),
    .ref_beat     (ref_beat),
    .ref_lost_ack (ref_lost_ack),
    .ref_lost     (ref_lost),
    .period_gray  (period_gray),
    .ratio        (ratio)
  );

  // Close the preset and stop the pump at once when the reference is lost
  // The sequencer cannot act while its own clock is stopped, so the divider domain's flag gates
  // these two outputs directly.
  assign preset = sequencer_preset || ref_lost;
  assign en_cp  = sequencer_en_cp && !ref_lost;

  // Status to pclk
  bus_sync #(.WIDTH(16), .RESET({4'd0, 1'b0, 1'b0, 1'b0, 1'b0, RESET_BAND, RESET_PUMP})) status_transfer (
    .src_clk   (ref_clk),
    .src_rst_n (rst_ref_n),
    .src_data  ({state_code, sequencer_locked, cal_fail, loss_toggle, timeout_toggle, band, pump_code}),
    .dst_clk   (pclk),
    .dst_rst_n (rst_pclk_n),
    .dst_data  ({status_state, status_locked, status_cal_fail, status_loss, status_timeout, status_band,
                 status_pump})
  );

endmodule
