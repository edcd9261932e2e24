// Sign-sign LMS on h1 and dLev

module rx_lms (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  discard,
  input  logic [3:0]  dwell,
  input  logic [7:0]  length,
  input  logic        h1_load,
  input  logic        dlev_load,
  input  logic [5:0]  load_value,
  input  logic [63:0] data,
  input  logic [31:0] error,
  input  logic        valid,
  output logic [4:0]  h1,
  output logic [5:0]  dlev,
  output logic        busy,
  output logic        done
);

  logic               last_odd;
  logic               counted;
  logic [5:0]         used_count;
  logic signed [6:0]  dlev_lead, h1_lead;
  logic [7:0]         skip;
  logic [7:0]         updates;
  logic signed [17:0] needed;
  logic signed [17:0] dlev_balance, h1_balance;
  logic               accumulate, ending;
  logic [9:0]         h1_total;
  logic [10:0]        dlev_total;

  logic [31:0]        used, dlev_votes, h1_votes;
  logic signed [17:0] needed_next;
  logic signed [17:0] dlev_next, h1_next;
  logic               decide;
  logic               dlev_raise, dlev_lower, h1_raise, h1_lower;
  logic [4:0]         h1_new;
  logic [5:0]         dlev_new;
  logic [2:0]         tail_log;
  logic               tail, last;
  logic [9:0]         h1_total_next;
  logic [10:0]        dlev_total_next;
  logic [4:0]         h1_mean;
  logic [5:0]         dlev_mean;

  // Pick the even ones and their votes
  always_comb begin
    for (int m = 0; m < 32; m++) begin
      used[m]       = data[2 * m];
      dlev_votes[m] = data[2 * m] & error[m];
      h1_votes[m]   = data[2 * m] & (error[m] ~^ (m == 0 ? last_odd : data[2 * m - 1]));
    end
  end

  // Count the ones of a word with a balanced tree
  function automatic logic [5:0] ones_of(input logic [31:0] bits);
    logic [1:0] pairs[16];
    logic [2:0] fours[8];
    logic [3:0] eights[4];
    logic [4:0] halves[2];
    for (int i = 0; i < 16; i++)
      pairs[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
    for (int i = 0; i < 8; i++)
      fours[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    for (int i = 0; i < 4; i++)
      eights[i] = {1'b0, fours[2 * i]} + {1'b0, fours[2 * i + 1]};
    for (int i = 0; i < 2; i++)
      halves[i] = {1'b0, eights[2 * i]} + {1'b0, eights[2 * i + 1]};
    return {1'b0, halves[0]} + {1'b0, halves[1]};
  endfunction

  // Sum the votes less the samples in one tree
  // Each bit adds 2 for a vote, 1 when unused and 0 for a used bit against, so the sum is 32 above the lead.
  function automatic logic signed [6:0] lead_of(input logic [31:0] votes, input logic [31:0] used_bits);
    logic [2:0] pairs[16];
    logic [3:0] fours[8];
    logic [4:0] eights[4];
    logic [5:0] halves[2];
    logic [6:0] total;
    for (int i = 0; i < 16; i++)
      pairs[i] = {1'b0, votes[2 * i], !used_bits[2 * i]} + {1'b0, votes[2 * i + 1], !used_bits[2 * i + 1]};
    for (int i = 0; i < 8; i++)
      fours[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    for (int i = 0; i < 4; i++)
      eights[i] = {1'b0, fours[2 * i]} + {1'b0, fours[2 * i + 1]};
    for (int i = 0; i < 2; i++)
      halves[i] = {1'b0, eights[2 * i]} + {1'b0, eights[2 * i + 1]};
    total = {1'b0, halves[0]} + {1'b0, halves[1]};
    return signed'(total - 7'd32);
  endfunction

  // Register each word's counts, with each vote's lead over half the samples
  // The word that arrives with start is dropped, so that the votes fall on the same words as without the register.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_odd   <= 1'b0;
      counted    <= 1'b0;
      used_count <= '0;
      dlev_lead  <= '0;
      h1_lead    <= '0;
    end else begin
      if (valid)
        last_odd <= data[63];
      counted    <= valid && !start;
      used_count <= ones_of(used);
      dlev_lead  <= lead_of(dlev_votes, used);
      h1_lead    <= lead_of(h1_votes, used);
    end
  end

  // Keep twice the votes less the samples, so that a majority is the sign of one sum
  assign dlev_next = dlev_balance + 18'(dlev_lead);
  assign h1_next   = h1_balance + 18'(h1_lead);

  // Decide once the dwell holds enough samples, counting down from 2^dwell to keep the sum off this path
  assign needed_next = needed - 18'(signed'({1'b0, used_count}));
  assign decide      = needed <= 18'(signed'({1'b0, used_count}));
  assign dlev_raise = dlev_next > 0 && dlev != 6'd63;
  assign dlev_lower = dlev_next < 0 && dlev != 6'd0;
  assign h1_raise   = h1_next > 0 && h1 != 5'd31;
  assign h1_lower   = h1_next < 0 && h1 != 5'd0;

  assign dlev_new = dlev_raise ? dlev + 6'd1 : dlev_lower ? dlev - 6'd1 : dlev;
  assign h1_new   = h1_raise ? h1 + 5'd1 : h1_lower ? h1 - 5'd1 : h1;

  // Size the tail as the largest power of two not above a quarter of the length
  always_comb begin
    tail_log = '0;
    for (int b = 2; b < 8; b++)
      if (length[b])
        tail_log = 3'(b - 2);
  end

  assign tail = {1'b0, updates} + (9'd1 << tail_log) >= {1'b0, length};
  assign last = updates + 8'd1 == length;

  // Average the codes that the tail's updates leave, rounded to the nearest code
  assign h1_total_next   = h1_total + 10'(h1);
  assign dlev_total_next = dlev_total + 11'(dlev);
  assign h1_mean         = 5'((h1_total_next + ((10'd1 << tail_log) >> 1)) >> tail_log);
  assign dlev_mean       = 6'((dlev_total_next + ((11'd1 << tail_log) >> 1)) >> tail_log);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      skip         <= '0;
      updates      <= '0;
      needed       <= '0;
      dlev_balance <= '0;
      h1_balance   <= '0;
      accumulate   <= 1'b0;
      ending       <= 1'b0;
      h1           <= '0;
      dlev         <= '0;
      h1_total     <= '0;
      dlev_total   <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
    end else begin
      if (h1_load)
        h1 <= load_value[4:0];
      if (dlev_load)
        dlev <= load_value;

      // Add the codes that the last update left, a cycle after it
      accumulate <= 1'b0;
      if (accumulate) begin
        h1_total   <= h1_total_next;
        dlev_total <= dlev_total_next;
      end

      if (start) begin
        // Discard first, because the codes have just left zero
        skip         <= discard;
        updates      <= '0;
        needed       <= 18'(1 << dwell);
        dlev_balance <= '0;
        h1_balance   <= '0;
        accumulate   <= 1'b0;
        ending       <= 1'b0;
        h1_total     <= '0;
        dlev_total   <= '0;
        busy         <= length != 0;
        done         <= length == 0;
      end else if (ending) begin
        // End on the tail's mean, because the walk itself dithers around the fixed point
        h1     <= h1_mean;
        dlev   <= dlev_mean;
        ending <= 1'b0;
        busy   <= 1'b0;
        done   <= 1'b1;
      end else if (busy && counted) begin
        if (skip != 0) begin
          skip <= skip - 8'd1;
        end else if (!decide) begin
          needed       <= needed_next;
          dlev_balance <= dlev_next;
          h1_balance   <= h1_next;
        end else begin
          // Step both codes and wait out the pipeline if either moved
          h1           <= h1_new;
          dlev         <= dlev_new;
          skip         <= (h1_raise || h1_lower || dlev_raise || dlev_lower) ? discard : 8'd0;
          needed       <= 18'(1 << dwell);
          dlev_balance <= '0;
          h1_balance   <= '0;
          updates      <= updates + 8'd1;
          accumulate   <= tail;
          ending       <= last;
        end
      end
    end
  end

endmodule
