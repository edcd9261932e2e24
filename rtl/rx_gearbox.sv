// Word gearbox

module rx_gearbox (
  input  logic              ck312,
  input  logic              clk,
  input  logic              rst_n,
  input  logic [47:0]       q,
  input  logic signed [4:0] slip,
  output logic [63:0]       data,
  output logic [31:0]       error,
  output logic              valid
);

  logic [47:0] word_last, word_first;
  logic [31:0] even_new, odd_new, error_new;
  logic [31:0] even_next, error_next, odd_next;
  logic [31:0] even_held, error_held, odd_held, odd_old;
  logic [95:0] odd_window;
  logic [31:0] odd_aligned;
  logic [6:0]  odd_start;
  logic [2:0]  fill;

  // Capture on the falling edge, half a period after q moves
  always_ff @(negedge ck312 or negedge rst_n) begin
    if (!rst_n) begin
      word_last  <= '0;
      word_first <= '0;
    end else begin
      word_first <= word_last;
      word_last  <= q;
    end
  end

  // Unfold the streams of both words into time order
  always_comb begin
    for (int m = 0; m < 16; m++) begin
      even_new[m]       = word_first[4 * (m % 4) + m / 4];
      even_new[m + 16]  = word_last[4 * (m % 4) + m / 4];
      odd_new[m]        = word_first[16 + 4 * (m % 4) + m / 4];
      odd_new[m + 16]   = word_last[16 + 4 * (m % 4) + m / 4];
      error_new[m]      = word_first[32 + 4 * (m % 4) + m / 4];
      error_new[m + 16] = word_last[32 + 4 * (m % 4) + m / 4];
    end
  end

  // Take odd bit m - slip for even bit m, from the words on either side
  assign odd_window  = {odd_next, odd_held, odd_old};
  assign odd_start   = 7'd32 - 7'(signed'(slip));
  assign odd_aligned = 32'(odd_window >> odd_start);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      even_next  <= '0;
      error_next <= '0;
      odd_next   <= '0;
      even_held  <= '0;
      error_held <= '0;
      odd_held   <= '0;
      odd_old    <= '0;
      data       <= '0;
      error      <= '0;
      fill       <= '0;
      valid      <= 1'b0;
    end else begin
      // Register the pair first, so that only wiring follows the falling-edge flops
      even_next  <= even_new;
      error_next <= error_new;
      odd_next   <= odd_new;
      even_held  <= even_next;
      error_held <= error_next;
      odd_held   <= odd_next;
      odd_old    <= odd_held;
      for (int m = 0; m < 32; m++) begin
        data[2 * m]     <= even_held[m];
        data[2 * m + 1] <= odd_aligned[m];
      end
      error <= error_held;

      // Hold valid low until the window holds captured words
      if (fill != 3'd5)
        fill <= fill + 3'd1;
      valid <= fill == 3'd5;
    end
  end

endmodule
