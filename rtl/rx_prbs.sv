// PRBS checker

module rx_prbs #(
  parameter int LossErrors = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        prbs31,
  input  logic        resync,
  input  logic        clear,
  input  logic [63:0] data,
  input  logic        valid,
  output logic        locked,
  output logic [31:0] error_count,
  output logic [31:0] bits_checked
);

  logic [30:0] history;
  logic [63:0] expected;
  logic [63:0] predicted;
  logic [63:0] mismatch;
  logic [6:0]  errors;
  logic [6:0]  compared;
  logic        consistent;
  logic        mode;
  logic [32:0] error_sum, bits_sum;

  // Extend a bit sequence by the polynomial, 64 bits past the history
  function automatic logic [63:0] extend(input logic [94:0] bits, input logic long_pattern, input logic free);
    logic [94:0] sequence_bits;
    sequence_bits = bits;
    for (int t = 31; t < 95; t++) begin
      if (free)
        sequence_bits[t] = long_pattern ? sequence_bits[t - 31] ^ sequence_bits[t - 28]
                                        : sequence_bits[t - 7] ^ sequence_bits[t - 6];
      else
        sequence_bits[t] = long_pattern ? bits[t - 31] ^ bits[t - 28] : bits[t - 7] ^ bits[t - 6];
    end
    return sequence_bits[94:31];
  endfunction

  // Run free from the history once locked, else predict from the received bits
  assign expected = extend({data, history}, mode, locked);

  // Compare all 64 bits once locked, else only those predicted from the same word
  assign predicted = locked ? '1 : mode ? {{33{1'b1}}, 31'd0} : {{57{1'b1}}, 7'd0};
  assign compared  = locked ? 7'd64 : mode ? 7'd33 : 7'd57;
  assign mismatch  = (expected ^ data) & predicted;

  // Count the mismatches of the word
  always_comb begin
    errors = '0;
    for (int t = 0; t < 64; t++)
      errors = errors + 7'(mismatch[t]);
  end

  // Lock on a word that follows the polynomial from its own first bits, and is not all zeros
  assign consistent = errors == 0 && data != '0;

  assign error_sum = {1'b0, error_count} + 33'(errors);
  assign bits_sum  = {1'b0, bits_checked} + 33'(compared);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history      <= '0;
      locked       <= 1'b0;
      mode         <= 1'b0;
      error_count  <= '0;
      bits_checked <= '0;
    end else if (resync || prbs31 != mode) begin
      // Drop lock and both counts on a resync or a change of pattern
      locked       <= 1'b0;
      mode         <= prbs31;
      error_count  <= '0;
      bits_checked <= '0;
    end else begin
      // Count every locked word, and the predicted bits of the word that gives lock
      if (clear) begin
        error_count  <= '0;
        bits_checked <= '0;
      end else if (valid && (locked || consistent)) begin
        error_count  <= error_sum[32] ? '1 : error_sum[31:0];
        bits_checked <= bits_sum[32] ? '1 : bits_sum[31:0];
      end

      if (valid) begin
        history <= locked ? expected[63:33] : data[63:33];
        if (locked) begin
          // Search again after a word with LossErrors or more errors
          if (errors >= 7'(LossErrors))
            locked <= 1'b0;
        end else if (consistent) begin
          locked <= 1'b1;
        end
      end
    end
  end

endmodule
