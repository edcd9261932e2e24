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

  logic        mode;
  logic [63:0] prediction;
  logic        judged, counting, consistent_judged;
  logic [4:0]  quarter_errors[4];
  logic        pending;
  logic [6:0]  pending_errors, pending_compared;

  logic [63:0] own_prediction, predicted, mismatch;
  logic        consistent;
  logic [6:0]  errors;
  logic        locked_now;
  logic [63:0] locked_next, search_next;

  // Extend a bit sequence by the polynomial, 64 bits past its first 31 bits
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

  // Add a word's count with saturation
  // The upper 24 bits are incremented beside the 8-bit sum, to keep a 32-bit carry chain out of the cycle.
  function automatic logic [31:0] saturating_add(input logic [31:0] count, input logic [6:0] addend);
    logic [8:0]  low;
    logic [23:0] high_next;
    low       = {1'b0, count[7:0]} + 9'(addend);
    high_next = count[31:8] + 24'd1;
    if (!low[8])
      return {count[31:8], low[7:0]};
    else if (count[31:8] == '1)
      return '1;
    else
      return {high_next, low[7:0]};
  endfunction

  // Count the ones of 16 bits with a balanced tree
  function automatic logic [4:0] ones_of(input logic [15:0] bits);
    logic [1:0] pairs[8];
    logic [2:0] fours[4];
    logic [3:0] halves[2];
    for (int i = 0; i < 8; i++)
      pairs[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
    for (int i = 0; i < 4; i++)
      fours[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    for (int i = 0; i < 2; i++)
      halves[i] = {1'b0, fours[2 * i]} + {1'b0, fours[2 * i + 1]};
    return {1'b0, halves[0]} + {1'b0, halves[1]};
  endfunction

  // Lock on a word that follows the polynomial from its own first bits, and is not all zeros
  assign own_prediction = extend({data, 31'd0}, mode, 1'b0);
  assign predicted      = mode ? {{33{1'b1}}, 31'd0} : {{57{1'b1}}, 7'd0};
  assign mismatch       = (own_prediction ^ data) & predicted;
  assign consistent     = mismatch == '0 && data != '0;

  // Judge the previous word from its registered error counts
  assign errors     = 7'(quarter_errors[0]) + 7'(quarter_errors[1]) + 7'(quarter_errors[2]) + 7'(quarter_errors[3]);
  assign locked_now = !judged ? locked : locked ? errors < 7'(LossErrors) : consistent_judged;

  // Extend both candidates for the next word's prediction, and pick one once the lock decision is known
  assign locked_next = extend({64'd0, prediction[63:33]}, mode, 1'b1);
  assign search_next = extend({64'd0, data[63:33]}, mode, 1'b1);

  // The lock decision on a word is taken in the next cycle, and its counts are added in the cycle after that,
  // because the comparison, the count of 64 bits and the 32-bit sums do not fit one clk cycle together.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode              <= 1'b0;
      prediction        <= '0;
      locked            <= 1'b0;
      judged            <= 1'b0;
      counting          <= 1'b0;
      consistent_judged <= 1'b0;
      for (int i = 0; i < 4; i++)
        quarter_errors[i] <= '0;
      pending           <= 1'b0;
      pending_errors    <= '0;
      pending_compared  <= '0;
      error_count       <= '0;
      bits_checked      <= '0;
    end else if (resync || prbs31 != mode) begin
      // Drop lock, the words in flight and both counts on a resync or a change of pattern
      mode         <= prbs31;
      locked       <= 1'b0;
      judged       <= 1'b0;
      pending      <= 1'b0;
      error_count  <= '0;
      bits_checked <= '0;
    end else begin
      // Compare the word with its prediction, a quarter at a time
      judged            <= valid;
      counting          <= !clear;
      consistent_judged <= consistent;
      for (int i = 0; i < 4; i++)
        quarter_errors[i] <= ones_of(prediction[16 * i +: 16] ^ data[16 * i +: 16]);
      if (valid)
        prediction <= locked_now ? locked_next : search_next;

      // Search again after a word with LossErrors or more errors
      locked <= locked_now;

      // Count every locked word, and the predicted bits of the word that gives lock
      pending          <= judged && counting && (locked || consistent_judged) && !clear;
      pending_errors   <= locked ? errors : 7'd0;
      pending_compared <= locked ? 7'd64 : mode ? 7'd33 : 7'd57;
      if (clear) begin
        error_count  <= '0;
        bits_checked <= '0;
      end else if (pending) begin
        error_count  <= saturating_add(error_count, pending_errors);
        bits_checked <= saturating_add(bits_checked, pending_compared);
      end
    end
  end

endmodule
