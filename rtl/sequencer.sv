// Start-up sequencer and band search control

module sequencer #(
  parameter logic [4:0]  RESET_NINT       = 5'd24,
  parameter logic [15:0] RESET_NUM        = 16'd23,
  parameter logic [15:0] RESET_DEN        = 16'd50,
  parameter logic        RESET_OFFSET_EN  = 1'b1,
  parameter logic [9:0]  RESET_LOCK_COUNT = 10'd640,
  parameter logic [5:0]  RESET_DROP_COUNT = 6'd4,
  parameter logic [4:0]  RESET_BAND       = 5'd16,
  parameter logic [2:0]  RESET_PUMP       = 3'b100,
  parameter logic [95:0] PUMP_TABLE       = {{2{3'd5}}, {30{3'd4}}},
  parameter int          BIAS_WAIT        = 200,
  parameter int          VCO_WAIT         = 100,
  parameter int          PREPARE_WAIT     = 16,
  parameter int          HOLD_WAIT        = 4,
  parameter int          ACQUIRE_WAIT     = 4096
) (
  input  logic        clk,
  input  logic        rst_n,

  // Control bits from the registers
  input  logic        enable,
  input  logic        auto_relock,

  // Committed set, held stable by its source from the set_req toggle until set_ack follows it
  input  logic        set_req,
  input  logic [4:0]  set_nint,
  input  logic [15:0] set_num,
  input  logic [15:0] set_den,
  input  logic        set_offset_en,
  input  logic        set_band_force,
  input  logic [4:0]  set_band,
  input  logic [2:0]  set_pump,
  input  logic [9:0]  set_lock_count,
  input  logic [5:0]  set_drop_count,
  output logic        set_ack,

  // Analog side
  input  logic [11:0] count,
  input  logic        in_window,
  input  logic        tune_low,
  input  logic        tune_high,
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
  input  logic [7:0]  period_gray,
  input  logic        ref_lost,
  output logic        force_search,
  output logic [1:0]  ref_beat,
  output logic        ref_lost_ack,

  // Status
  output logic [3:0]  state_code,
  output logic        locked,
  output logic        cal_fail,
  output logic        loss_toggle,
  output logic        timeout_toggle
);

  typedef enum logic [3:0] {
    OFF        = 4'd0,
    BIAS       = 4'd1,
    OSCILLATOR = 4'd2,
    SEARCH     = 4'd3,
    PREPARE    = 4'd4,
    ACQUIRE    = 4'd5,
    LOCKED     = 4'd6,
    CAL_FAIL   = 4'd7,
    REF_WAIT   = 4'd8
  } state_t;

  localparam int ACQUIRE_BITS = $clog2(ACQUIRE_WAIT);

  state_t state;
  logic [7:0] timer;
  logic [ACQUIRE_BITS-1:0] acquire_timer;
  logic acquire_end;
  logic enable_sync, auto_relock_sync, set_req_sync, ref_lost_sync, take;
  logic [11:0] count_sync;
  logic [4:0] nint, forced_band, chosen_band, search_band;
  logic [15:0] num, den;
  logic band_force;
  logic [2:0] forced_pump, chosen_pump;
  logic [9:0] lock_count;
  logic [5:0] drop_count;
  logic search_start, search_done, search_fail, search_run;
  logic in_window_sync, tune_low_sync, tune_high_sync;
  logic detector_run, detector_locked;
  logic oscillator_on;

  // Synchronise control bits, the divider's flag and the counter
  // The count is read only after the window has been closed for longer than the counter takes to
  // settle plus these two stages, so every bit is stable when it is used.
  synchroniser #(.WIDTH(4), .RESET(4'b0110)) control_synchroniser (.clk(clk), .rst_n(rst_n),
    .d({set_req, enable, auto_relock, ref_lost}),
    .q({set_req_sync, enable_sync, auto_relock_sync, ref_lost_sync}));
  synchroniser #(.WIDTH(12)) count_synchroniser (.clk(clk), .rst_n(rst_n), .d(count), .q(count_sync));

  // Synchronise the lock window and the tuning monitor
  // Each bit changes at the end of a pump pulse or when vtune crosses a comparator, at any phase of the
  // reference once lock is being lost.
  synchroniser #(.WIDTH(3)) window_synchroniser (.clk(clk), .rst_n(rst_n),
    .d({in_window, tune_low, tune_high}),
    .q({in_window_sync, tune_low_sync, tune_high_sync}));

  // Take a committed set when the request toggles
  assign take = set_req_sync != set_ack;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      set_ack     <= 1'b0;
      nint        <= RESET_NINT;
      num         <= RESET_NUM;
      den         <= RESET_DEN;
      offset_en   <= RESET_OFFSET_EN;
      band_force  <= 1'b0;
      forced_band <= RESET_BAND;
      forced_pump <= RESET_PUMP;
      lock_count  <= RESET_LOCK_COUNT;
      drop_count  <= RESET_DROP_COUNT;
    end else if (take) begin
      set_ack     <= set_req_sync;
      nint        <= set_nint;
      num         <= set_num;
      den         <= set_den;
      offset_en   <= set_offset_en;
      band_force  <= set_band_force;
      forced_band <= set_band;
      forced_pump <= set_pump;
      lock_count  <= set_lock_count;
      drop_count  <= set_drop_count;
    end

  // States
  assign oscillator_on = state != OFF && state != BIAS;
  assign acquire_end = acquire_timer == ACQUIRE_BITS'(ACQUIRE_WAIT - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= OFF;
      timer          <= '0;
      acquire_timer  <= '0;
      search_start   <= 1'b0;
      chosen_band    <= RESET_BAND;
      chosen_pump    <= RESET_PUMP;
      cal_fail       <= 1'b0;
      loss_toggle    <= 1'b0;
      timeout_toggle <= 1'b0;
    end else begin
      search_start <= 1'b0;
      timer <= timer + 8'd1;
      acquire_timer <= state == ACQUIRE && !acquire_end ? acquire_timer + 1'b1 : '0;

      if (!enable_sync) begin
        state <= OFF;
      end else if (oscillator_on && ref_lost_sync && state != REF_WAIT) begin
        // Hold the loop off until the reference is back
        state <= REF_WAIT;
        if (state == LOCKED) loss_toggle <= ~loss_toggle;
      end else if (state != OFF && state != BIAS && state != OSCILLATOR && state != REF_WAIT && take) begin
        // Search again with the new set
        state        <= SEARCH;
        search_start <= 1'b1;
        cal_fail     <= 1'b0;
      end else begin
        case (state)
          OFF: begin
            state <= BIAS;
            timer <= '0;
          end

          BIAS:
            if (timer == 8'(BIAS_WAIT - 1)) begin
              state <= OSCILLATOR;
              timer <= '0;
            end

          OSCILLATOR:
            if (timer == 8'(VCO_WAIT - 1)) begin
              state        <= SEARCH;
              search_start <= 1'b1;
              cal_fail     <= 1'b0;
            end

          SEARCH:
            if (band_force) begin
              // Skip the search
              state       <= PREPARE;
              timer       <= '0;
              chosen_band <= forced_band;
              chosen_pump <= forced_pump;
            end else if (search_done) begin
              chosen_band <= search_band;
              chosen_pump <= PUMP_TABLE[3 * search_band +: 3];
              timer       <= '0;
              if (search_fail) begin
                state    <= CAL_FAIL;
                cal_fail <= 1'b1;
              end else begin
                state <= PREPARE;
              end
            end

          PREPARE:
            if (timer == 8'(PREPARE_WAIT - 1)) state <= ACQUIRE;

          ACQUIRE:
            if (detector_locked) begin
              state <= LOCKED;
            end else if (acquire_end) begin
              // Search again, or wait on with the flag set
              timeout_toggle <= ~timeout_toggle;
              if (auto_relock_sync) begin
                state        <= SEARCH;
                search_start <= 1'b1;
              end
            end

          LOCKED:
            if (!detector_locked) begin
              loss_toggle <= ~loss_toggle;
              if (auto_relock_sync) begin
                state        <= SEARCH;
                search_start <= 1'b1;
              end else begin
                state <= ACQUIRE;
              end
            end

          CAL_FAIL: ;

          REF_WAIT:
            if (!ref_lost_sync) begin
              state        <= SEARCH;
              search_start <= 1'b1;
              cal_fail     <= 1'b0;
            end

          default: state <= OFF;
        endcase
      end
    end

  // Search for the band
  assign search_run = state == SEARCH;

  band_search search (
    .clk          (clk),
    .rst_n        (rst_n),
    .run          (search_run),
    .start        (search_start),
    .nint         (nint),
    .num          (num),
    .den          (den),
    .count        (count_sync),
    .done         (search_done),
    .fail         (search_fail),
    .band         (search_band),
    .count_window (count_window),
    .count_clear  (count_clear)
  );

  // Detect lock
  assign detector_run = state == ACQUIRE || state == LOCKED;

  lock_detector detector (
    .clk         (clk),
    .rst_n       (rst_n),
    .run         (detector_run),
    .in_window   (in_window_sync),
    .tune_low    (tune_low_sync),
    .tune_high   (tune_high_sync),
    .period_gray (period_gray),
    .lock_count  (lock_count),
    .drop_count  (drop_count),
    .locked      (detector_locked)
  );

  // Register the outputs of each state
  // div_hold keeps the divider's counters loaded until the edge that enables the pump. The detector's first
  // pair is then the next reference edge and a divider edge one period after the release, instead of an
  // arbitrary phase.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_bias      <= 1'b0;
      en_vco       <= 1'b0;
      en_cp        <= 1'b0;
      preset       <= 1'b1;
      div_hold     <= 1'b0;
      force_search <= 1'b0;
      band         <= RESET_BAND;
      pump_code    <= RESET_PUMP;
      ref_beat     <= '0;
      ref_lost_ack <= 1'b0;
      state_code   <= OFF;
      locked       <= 1'b0;
    end else begin
      en_bias      <= state != OFF;
      en_vco       <= oscillator_on;
      en_cp        <= state == ACQUIRE || state == LOCKED;
      preset       <= !(state == ACQUIRE || state == LOCKED);
      div_hold     <= state == PREPARE && timer >= 8'(PREPARE_WAIT - HOLD_WAIT);
      force_search <= state == SEARCH;
      band         <= state == SEARCH ? search_band : chosen_band;
      pump_code    <= chosen_pump;
      ref_beat     <= {ref_beat[0], ~ref_beat[1]};
      ref_lost_ack <= state == REF_WAIT;
      state_code   <= state;
      locked       <= state == LOCKED;
    end

endmodule
