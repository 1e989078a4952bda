// Divider-domain logic

module divider_domain #(
  parameter logic [4:0]  RESET_NINT = 5'd24,
  parameter logic [15:0] RESET_NUM  = 16'd23,
  parameter logic [15:0] RESET_DEN  = 16'd50,
  parameter logic [15:0] RESET_SEED = 16'd0,
  parameter int          REF_TIMEOUT = 8
) (
  input  logic        div_clk,
  input  logic        rst_n,

  // Ratio set, held stable by its source from the set_req toggle until set_ack follows it
  input  logic        set_req,
  input  logic [4:0]  set_nint,
  input  logic [15:0] set_num,
  input  logic [15:0] set_den,
  input  logic [15:0] set_seed,
  output logic        set_ack,

  // Band search and reference monitor
  input  logic        force_search,
  input  logic [1:0]  ref_beat,
  input  logic        ref_lost_ack,
  output logic        ref_lost,
  output logic [7:0]  period_gray,

  output logic [4:0]  ratio
);

  localparam logic [4:0] SEARCH_RATIO = 5'd24;
  localparam int QUIET_WIDTH = $clog2(REF_TIMEOUT + 1);

  logic rst_div_n;
  logic set_req_sync, take, committed;
  logic [4:0] nint;
  logic [15:0] num, den, seed;
  logic [4:0] modulator_nint;
  logic [15:0] modulator_num, modulator_den, modulator_seed;
  logic force_sync;
  logic [4:0] modulator_ratio;
  logic [7:0] period_count;
  logic [1:0] beat_sync, beat_last;
  logic ref_lost_ack_sync;
  logic [QUIET_WIDTH-1:0] quiet;

  reset_sync reset_synchroniser (.clk(div_clk), .rst_n(rst_n), .rst_n_sync(rst_div_n));

  // Take a new ratio set when the request toggles
  synchroniser request_synchroniser (.clk(div_clk), .rst_n(rst_div_n), .d(set_req), .q(set_req_sync));
  assign take = set_req_sync != set_ack;

  always_ff @(posedge div_clk or negedge rst_div_n)
    if (!rst_div_n) begin
      set_ack   <= 1'b0;
      committed <= 1'b0;
      nint      <= RESET_NINT;
      num       <= RESET_NUM;
      den       <= RESET_DEN;
      seed      <= RESET_SEED;
    end else if (take) begin
      set_ack   <= set_req_sync;
      committed <= 1'b1;
      nint      <= set_nint;
      num       <= set_num;
      den       <= set_den;
      seed      <= set_seed;
    end

  // Use the reset set as constants until the first commit
  // A compiled model starts every register at zero and sees no reset edge at time zero, so the
  // co-simulation would otherwise feed the modulator a zero ratio set on its first edge.
  assign modulator_nint = committed ? nint : RESET_NINT;
  assign modulator_num  = committed ? num  : RESET_NUM;
  assign modulator_den  = committed ? den  : RESET_DEN;
  assign modulator_seed = take ? set_seed : committed ? seed : RESET_SEED;

  // Restart the modulator on the same edge
  // The edge that takes the set still finishes the old sequence, so the modulator sees the old
  // ratio settings and only the new seed; the new settings act from the next edge.
  mash111 #(.RESET_RATIO(RESET_NINT)) modulator (
    .clk     (div_clk),
    .rst_n   (rst_n),
    .restart (take),
    .nint    (modulator_nint),
    .num     (modulator_num),
    .den     (modulator_den),
    .seed    (modulator_seed),
    .ratio   (modulator_ratio)
  );

  // Force the search ratio
  synchroniser force_synchroniser (.clk(div_clk), .rst_n(rst_div_n), .d(force_search), .q(force_sync));
  assign ratio = force_sync ? SEARCH_RATIO : modulator_ratio;

  // Count divider periods in Gray code for the slip check
  always_ff @(posedge div_clk or negedge rst_div_n)
    if (!rst_div_n) begin
      period_count <= '0;
      period_gray  <= '0;
    end else begin
      period_count <= period_count + 8'd1;
      period_gray  <= (period_count + 8'd1) ^ ((period_count + 8'd1) >> 1);
    end

  // Watch the reference's Gray count
  // A single toggle would read the same after two reference edges, which happens whenever the
  // modulator puts one divider edge just before a reference edge and the next just after.
  synchroniser #(.WIDTH(3)) beat_synchroniser (.clk(div_clk), .rst_n(rst_div_n),
    .d({ref_beat, ref_lost_ack}), .q({beat_sync, ref_lost_ack_sync}));

  always_ff @(posedge div_clk or negedge rst_div_n)
    if (!rst_div_n) begin
      beat_last <= '0;
      quiet     <= '0;
    end else begin
      beat_last <= beat_sync;
      if (beat_sync != beat_last)            quiet <= '0;
      else if (quiet != QUIET_WIDTH'(REF_TIMEOUT)) quiet <= quiet + 1'b1;
    end

  // Flag a lost reference until the sequencer has seen it and the reference is back
  always_ff @(posedge div_clk or negedge rst_div_n)
    if (!rst_div_n)
      ref_lost <= 1'b0;
    else if (!ref_lost && !ref_lost_ack_sync && quiet == QUIET_WIDTH'(REF_TIMEOUT))
      ref_lost <= 1'b1;
    else if (ref_lost && ref_lost_ack_sync && quiet == '0)
      ref_lost <= 1'b0;

endmodule
