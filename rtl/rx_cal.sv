// Offset search

module rx_cal #(
  parameter int Bits = 6,
  parameter int Width = 32
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [7:0]             discard,
  input  logic                   word_valid,
  input  logic [Width-1:0]       decisions,
  output logic signed [Bits-1:0] trim,
  output logic                   busy,
  output logic                   done,
  output logic                   failed
);

  localparam int CountBits = $clog2(Width + 1);
  localparam logic [CountBits-1:0] Half = CountBits'(Width / 2);
  localparam logic signed [Bits:0] Lowest = -(Bits + 1)'(1 << (Bits - 1));
  localparam logic signed [Bits:0] Highest = (Bits + 1)'((1 << (Bits - 1)) - 1);

  typedef enum logic [2:0] {
    Idle,
    Search,
    CheckLow,
    CheckHigh
  } phase_t;

  phase_t               phase;
  logic signed [Bits:0] low, high, code;
  logic [CountBits-1:0] ones_low, ones_high;
  logic [7:0]           skip;
  logic                 bad;

  logic [CountBits-1:0]   ones, ones_first, ones_second;
  logic                   counted;
  logic                   above;
  logic signed [Bits:0]   next_low, next_high, next_code;
  logic signed [Bits+1:0] span;
  logic [CountBits-1:0]   ones_top;
  logic [CountBits:0]     balance;

  // Count the ones of the word
  function automatic logic [CountBits-1:0] ones_of(input logic [Width-1:0] bits);
    logic [CountBits-1:0] total;
    total = '0;
    for (int i = 0; i < Width; i++)
      total = total + CountBits'(bits[i]);
    return total;
  endfunction

  // Register the counts of both halves
  // The search decides one cycle after each word, on the same words as without the register, because the word
  // that arrives with start is dropped here.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ones_first  <= '0;
      ones_second <= '0;
      counted     <= 1'b0;
    end else begin
      ones_first  <= ones_of(Width'(decisions[Width/2-1:0]));
      ones_second <= ones_of(Width'(decisions[Width-1:Width/2]));
      counted     <= word_valid && !start;
    end
  end

  assign ones = ones_first + ones_second;

  // Call the path high on a strict majority of ones
  assign above = ones > Half;

  // Narrow the interval around the crossing
  assign next_low  = above ? low : code;
  assign next_high = above ? code : high;
  assign span      = {next_low[Bits], next_low} + {next_high[Bits], next_high};
  assign next_code = (Bits + 1)'(span >>> 1);

  // Weigh the neighbours with the word at the highest code when that is one of them
  assign ones_top = high == Highest ? ones : ones_high;
  assign balance  = {1'b0, ones_low} + {1'b0, ones_top};

  assign trim = code[Bits-1:0];
  assign busy = phase != Idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= Idle;
      low       <= Lowest;
      high      <= Highest;
      code      <= '0;
      ones_low  <= '0;
      ones_high <= CountBits'(Width);
      skip      <= '0;
      bad       <= 1'b0;
      done      <= 1'b0;
      failed    <= 1'b0;
    end else if (start) begin
      // Start from the middle of the range
      phase     <= Search;
      low       <= Lowest;
      high      <= Highest;
      code      <= -(Bits + 1)'(1);
      ones_low  <= '0;
      ones_high <= CountBits'(Width);
      skip      <= discard;
      bad       <= 1'b0;
      done      <= 1'b0;
      failed    <= 1'b0;
    end else if (phase != Idle && counted) begin
      if (skip != 0) begin
        skip <= skip - 8'd1;
      end else begin
        skip <= discard;
        case (phase)
          Search: begin
            low       <= next_low;
            high      <= next_high;
            ones_low  <= above ? ones_low : ones;
            ones_high <= above ? ones : ones_high;
            if (next_high - next_low > 1) begin
              code <= next_code;
            end else begin
              phase <= CheckLow;
              code  <= Lowest;
            end
          end

          // Expect zeros at the lowest code
          CheckLow: begin
            bad <= above;
            if (low == Lowest)
              ones_low <= ones;
            phase <= CheckHigh;
            code  <= Highest;
          end

          // Expect ones at the highest code, then keep the neighbour of the crossing whose word is nearer to balance
          CheckHigh: begin
            ones_high <= ones_top;
            code      <= balance > (CountBits + 1)'(Width) ? low : high;
            phase     <= Idle;
            done      <= !bad && above;
            failed    <= bad || !above;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
