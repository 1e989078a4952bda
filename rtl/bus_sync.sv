// Bus transfer by request and acknowledge

// The source loads its holding register only when the last transfer has been acknowledged,
// so the destination always copies a stable value. Each round trip takes about two cycles
// of each clock, and the destination holds the latest value that completed.
module bus_sync #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data
);

  logic req, ack, req_sync, ack_sync;
  logic [WIDTH-1:0] hold;

  // Source side
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      req  <= 1'b0;
      hold <= RESET;
    end else if (req == ack_sync) begin
      req  <= ~req;
      hold <= src_data;
    end

  synchroniser ack_synchroniser (.clk(src_clk), .rst_n(src_rst_n), .d(ack), .q(ack_sync));

  // Destination side
  synchroniser req_synchroniser (.clk(dst_clk), .rst_n(dst_rst_n), .d(req), .q(req_sync));

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      ack      <= 1'b0;
      dst_data <= RESET;
    end else if (req_sync != ack) begin
      ack      <= req_sync;
      dst_data <= hold;
    end

endmodule
