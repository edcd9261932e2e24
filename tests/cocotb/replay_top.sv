// Gearbox and checker for the replay

module replay_top (
  input  logic              ck312,
  input  logic              clk,
  input  logic              rst_n,
  input  logic [47:0]       q,
  input  logic signed [4:0] slip,
  input  logic              prbs31,
  output logic [63:0]       data,
  output logic [31:0]       error,
  output logic              valid,
  output logic              locked,
  output logic [31:0]       error_count,
  output logic [31:0]       bits_checked
);

  rx_gearbox gearbox (.ck312, .clk, .rst_n, .q, .slip, .data, .error, .valid);

  rx_prbs prbs_check (
    .clk, .rst_n, .prbs31, .resync(1'b0), .clear(1'b0), .data, .valid, .locked, .error_count, .bits_checked
  );

endmodule
