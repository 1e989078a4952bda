// Modulator for ngspice co-simulation

// One input and one output vector, because vlnggen reorders separate ports.
module modulator_cosim #(
  parameter int NINT = 24,
  parameter int NUM  = 23,
  parameter int DEN  = 50,
  parameter int SEED = 0
) (
  input  logic [1:0] control,
  output logic [4:0] ratio
);

  // Refuse an illegal configuration at build time
  if (DEN < 2 || DEN > 65535 || NUM < 0 || NUM >= DEN || SEED < 0 || SEED >= DEN) begin : bad_fraction
    $error("modulator_cosim: need 0 <= NUM < DEN, 0 <= SEED < DEN, 2 <= DEN <= 65535");
  end
  if (NUM != 0 ? (NINT < 19 || NINT > 27) : (NINT < 16 || NINT > 31)) begin : bad_nint
    $error("modulator_cosim: NINT out of range for this mode");
  end

  logic div_clk, rst_n, clocked;
  logic [4:0] core_ratio;

  // Unpack the control vector
  assign {div_clk, rst_n} = control;

  // Divider-domain logic with its ratio set fixed
  // No reference reaches the library, so its monitor flags a lost reference, which acts only on
  // outputs that the library leaves open.
  /* verilator lint_off PINCONNECTEMPTY */
  divider_domain #(
    .RESET_NINT (5'(NINT)),
    .RESET_NUM  (16'(NUM)),
    .RESET_DEN  (16'(DEN)),
    .RESET_SEED (16'(SEED))
  ) divider (
    .div_clk      (div_clk),
    .rst_n        (rst_n),
    .set_req      (1'b0),
    .set_nint     (5'(NINT)),
    .set_num      (16'(NUM)),
    .set_den      (16'(DEN)),
    .set_seed     (16'(SEED)),
    .set_ack      (),
    .force_search (1'b0),
    .ref_beat     (2'b00),
    .ref_lost_ack (1'b0),
    .ref_lost     (),
    .period_gray  (),
    .ratio        (core_ratio)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // Hold the reset ratio until the first clock edge
  // Registers start at zero in the compiled model, which sees no reset edge at time
  // zero, so the ratio register would read 0 until div_clk first rises.
  always_ff @(posedge div_clk) clocked <= 1'b1;
  assign ratio = clocked ? core_ratio : 5'(NINT);

endmodule
