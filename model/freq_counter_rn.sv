// Frequency counter on the prescaler output
`timescale 1ns/1fs

module freq_counter_rn (
  input  logic        ps_out,
  input  logic        count_window,
  input  logic        count_clear,
  output logic [11:0] count
);

  logic [1:0] window_sync;

  // Resynchronise the window to the counted clock and count while it is high
  always @(posedge ps_out or posedge count_clear)
    if (count_clear) begin
      window_sync <= 2'b00;
      count <= '0;
    end else begin
      window_sync <= {window_sync[0], count_window};
      if (window_sync[1]) count <= count + 12'd1;
    end

  initial begin
    window_sync = 2'b00;
    count = '0;
  end

endmodule
