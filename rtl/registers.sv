// APB registers

module registers #(
  parameter logic [4:0]  RESET_NINT        = 5'd24,
  parameter logic [15:0] RESET_NUM         = 16'd23,
  parameter logic [15:0] RESET_DEN         = 16'd50,
  parameter logic [15:0] RESET_SEED        = 16'd0,
  parameter logic        RESET_FRAC_EN     = 1'b1,
  parameter logic        RESET_OFFSET_EN   = 1'b1,
  parameter logic        RESET_AUTO_RELOCK = 1'b1,
  parameter logic [9:0]  RESET_LOCK_COUNT  = 10'd640,
  parameter logic [5:0]  RESET_DROP_COUNT  = 6'd4,
  parameter logic [4:0]  RESET_BAND        = 5'd16,
  parameter logic [2:0]  RESET_PUMP        = 3'b100
) (
  input  logic        pclk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // Control bits, each taken through a synchroniser by the sequencer
  output logic        enable,
  output logic        auto_relock,

  // Holding register, released only by both acknowledges
  output logic        set_req,
  output logic [4:0]  set_nint,
  output logic [15:0] set_num,
  output logic [15:0] set_den,
  output logic [15:0] set_seed,
  output logic        set_offset_en,
  output logic        set_band_force,
  output logic [4:0]  set_band,
  output logic [2:0]  set_pump,
  output logic [9:0]  set_lock_count,
  output logic [5:0]  set_drop_count,
  input  logic        set_ack_reference,
  input  logic        set_ack_divider,

  // Status, already in this domain except ref_lost
  input  logic [3:0]  state_code,
  input  logic        sequencer_locked,
  input  logic        cal_fail,
  input  logic        loss_toggle,
  input  logic        timeout_toggle,
  input  logic [4:0]  chosen_band,
  input  logic [2:0]  chosen_pump,
  input  logic        ref_lost,
  output logic        lock,
  output logic        lock_lost
);

  localparam logic [3:0] CTRL = 4'd0, NINT = 4'd1, NUM = 4'd2, DEN = 4'd3, SEED = 4'd4,
                         BAND = 4'd5, PUMP = 4'd6, LOCKCFG = 4'd7, STATUS = 4'd8;

  logic frac_en, offset_en, band_force;
  logic [4:0] nint, band;
  logic [15:0] num, den, seed;
  logic [2:0] pump;
  logic [9:0] lock_count;
  logic [5:0] drop_count;
  logic commit, cfg_error, pending, lock_timeout;
  logic ack_reference_sync, ack_divider_sync, ref_lost_sync, ref_lost_last, loss_last, timeout_last, stale;
  logic access, write, known, shadow, refused, legal;

  assign pready = 1'b1;

  // Decode the access phase
  assign access  = psel && penable;
  assign write   = access && pwrite;
  assign known   = paddr <= STATUS;
  assign shadow  = paddr <= LOCKCFG;
  assign refused = !known || (pwrite && shadow && pending);
  assign pslverr = access && refused;

  // Synchronise the acknowledges and the divider's flag
  synchroniser #(.WIDTH(3)) status_synchroniser (.clk(pclk), .rst_n(rst_n),
    .d({set_ack_reference, set_ack_divider, ref_lost}),
    .q({ack_reference_sync, ack_divider_sync, ref_lost_sync}));

  assign pending = set_req != ack_reference_sync || set_req != ack_divider_sync;

  // Check the whole set
  // A set with enable clear is refused because the divider domain acknowledges only while the oscillator
  // runs, and a CTRL write cannot set enable again while the transfer is pending.
  assign legal = (frac_en ? nint >= 5'd19 && nint <= 5'd27 : nint >= 5'd16)
                 && den >= 16'd2 && num < den && seed < den && lock_count >= 10'd100 && enable;

  // Shadow registers and commit
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      enable      <= 1'b1;
      frac_en     <= RESET_FRAC_EN;
      offset_en   <= RESET_OFFSET_EN;
      auto_relock <= RESET_AUTO_RELOCK;
      band_force  <= 1'b0;
      nint        <= RESET_NINT;
      num         <= RESET_NUM;
      den         <= RESET_DEN;
      seed        <= RESET_SEED;
      band        <= RESET_BAND;
      pump        <= RESET_PUMP;
      lock_count  <= RESET_LOCK_COUNT;
      drop_count  <= RESET_DROP_COUNT;
      commit      <= 1'b0;
    end else begin
      commit <= 1'b0;
      if (write && !refused) begin
        case (paddr)
          CTRL: begin
            enable      <= pwdata[0];
            frac_en     <= pwdata[1];
            offset_en   <= pwdata[2];
            auto_relock <= pwdata[3];
            band_force  <= pwdata[4];
            commit      <= pwdata[5];
          end
          NINT:    nint <= pwdata[4:0];
          NUM:     num  <= pwdata;
          DEN:     den  <= pwdata;
          SEED:    seed <= pwdata;
          BAND:    band <= pwdata[4:0];
          PUMP:    pump <= pwdata[2:0];
          LOCKCFG: {drop_count, lock_count} <= pwdata;
          default: ;
        endcase
      end
    end

  // Copy a legal set into the holding register, refuse an illegal one whole
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      set_req        <= 1'b0;
      set_nint       <= RESET_NINT;
      set_num        <= RESET_FRAC_EN ? RESET_NUM : 16'd0;
      set_den        <= RESET_DEN;
      set_seed       <= RESET_SEED;
      set_offset_en  <= RESET_OFFSET_EN && RESET_FRAC_EN;
      set_band_force <= 1'b0;
      set_band       <= RESET_BAND;
      set_pump       <= RESET_PUMP;
      set_lock_count <= RESET_LOCK_COUNT;
      set_drop_count <= RESET_DROP_COUNT;
      cfg_error      <= 1'b0;
    end else if (commit) begin
      if (legal) begin
        set_req        <= ~set_req;
        set_nint       <= nint;
        set_num        <= frac_en ? num : 16'd0;
        set_den        <= den;
        set_seed       <= seed;
        set_offset_en  <= offset_en && frac_en;
        set_band_force <= band_force;
        set_band       <= band;
        set_pump       <= pump;
        set_lock_count <= lock_count;
        set_drop_count <= drop_count;
        cfg_error      <= 1'b0;
      end else begin
        cfg_error <= 1'b1;
      end
    end

  // Sticky loss of lock or of the reference, cleared by writing 1
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      lock_lost     <= 1'b0;
      ref_lost_last <= 1'b0;
      loss_last     <= 1'b0;
    end else begin
      ref_lost_last <= ref_lost_sync;
      loss_last     <= loss_toggle;
      if ((ref_lost_sync && !ref_lost_last) || loss_toggle != loss_last) lock_lost <= 1'b1;
      else if (write && paddr == STATUS && pwdata[1])                  lock_lost <= 1'b0;
    end

  // Sticky ACQUIRE time-out, cleared by writing 1
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      lock_timeout <= 1'b0;
      timeout_last <= 1'b0;
    end else begin
      timeout_last <= timeout_toggle;
      if (timeout_toggle != timeout_last)           lock_timeout <= 1'b1;
      else if (write && paddr == STATUS && pwdata[6]) lock_timeout <= 1'b0;
    end

  // Hold lock low after a lost reference until the sequencer reports that it has dropped lock
  // The sequencer's status crosses by its own handshake, which can still carry the lock of before the
  // stop for a few cycles after the divider domain has cleared ref_lost.
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n)                             stale <= 1'b0;
    else if (ref_lost_sync)                 stale <= 1'b1;
    else if (!sequencer_locked)             stale <= 1'b0;

  assign lock = sequencer_locked && !ref_lost_sync && !stale;

  // Read back
  always_comb
    case (paddr)
      CTRL:    prdata = {10'd0, 1'b0, band_force, auto_relock, offset_en, frac_en, enable};
      NINT:    prdata = {11'd0, nint};
      NUM:     prdata = num;
      DEN:     prdata = den;
      SEED:    prdata = seed;
      BAND:    prdata = {11'd0, chosen_band};
      PUMP:    prdata = {13'd0, chosen_pump};
      LOCKCFG: prdata = {drop_count, lock_count};
      STATUS:  prdata = {4'd0, state_code, 1'b0, lock_timeout, pending, cfg_error, cal_fail, ref_lost_sync, lock_lost,
                         lock};
      default: prdata = '0;
    endcase

endmodule
