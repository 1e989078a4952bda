// Logic top with two undriven outputs

module nicfracn_logic (
  input  logic        rst_n,
  input  logic        ref_clk,
  input  logic        in_window,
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
  input  logic        div_clk,
  output logic [4:0]  ratio,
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

  logic started;

  // Register one output without a reset, leave another open
  always_ff @(posedge ref_clk) started <= started;

  assign {count_window, count_clear, en_bias, en_vco, en_cp, offset_en, preset, div_hold} = '0;
  assign band = '0;
  assign pump_code = {2'b10, started};
  assign ratio = 5'd24;
  assign prdata = '0;
  assign {pready, pslverr, lock} = 3'b100;

endmodule
