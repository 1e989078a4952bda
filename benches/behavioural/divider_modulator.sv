// Behavioural divider with its modulator
module divider_modulator (
  input  logic [1:0] control,
  output logic [5:0] state
);

  logic ck, rst_n, div;
  logic [4:0] ratio, count = 5'd1, loaded = 5'd24;

  assign {ck, rst_n} = control;

  mash111 #(.RESET_RATIO(5'd24)) modulator (
    .clk(div), .rst_n(rst_n), .restart(1'b0),
    .nint(5'd24), .num(16'd23), .den(16'd50), .seed(16'd0),
    .ratio(ratio)
  );

  // Count oscillator edges down from the loaded ratio
  always_ff @(posedge ck) begin
    if (count == 5'd1) begin
      count <= ratio;
      loaded <= ratio;
    end else begin
      count <= count - 5'd1;
    end
  end

  // Hold the output high for the first half of each period
  assign div = count > {1'b0, loaded[4:1]};
  assign state = {div, ratio};
endmodule
