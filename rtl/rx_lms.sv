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

  logic        last_odd;
  logic [7:0]  skip;
  logic [7:0]  updates;
  logic [16:0] samples, dlev_up, h1_up;
  logic [9:0]  h1_total;
  logic [10:0] dlev_total;

  logic [31:0] used, dlev_votes, h1_votes;
  logic [5:0]  used_count, dlev_count, h1_count;
  logic [16:0] samples_next, dlev_next, h1_next;
  logic        decide;
  logic        dlev_raise, dlev_lower, h1_raise, h1_lower;
  logic [4:0]  h1_new;
  logic [5:0]  dlev_new;
  logic [2:0]  tail_log;
  logic        tail, last;
  logic [9:0]  h1_total_next;
  logic [10:0] dlev_total_next;
  logic [4:0]  h1_mean;
  logic [5:0]  dlev_mean;

  // Pick the even ones and their votes
  always_comb begin
    for (int m = 0; m < 32; m++) begin
      used[m]       = data[2 * m];
      dlev_votes[m] = data[2 * m] & error[m];
      h1_votes[m]   = data[2 * m] & (error[m] ~^ (m == 0 ? last_odd : data[2 * m - 1]));
    end
  end

  always_comb begin
    used_count = '0;
    dlev_count = '0;
    h1_count   = '0;
    for (int m = 0; m < 32; m++) begin
      used_count = used_count + 6'(used[m]);
      dlev_count = dlev_count + 6'(dlev_votes[m]);
      h1_count   = h1_count + 6'(h1_votes[m]);
    end
  end

  assign samples_next = samples + 17'(used_count);
  assign dlev_next    = dlev_up + 17'(dlev_count);
  assign h1_next      = h1_up + 17'(h1_count);

  // Decide once the dwell holds enough samples
  assign decide     = samples_next >= (17'd1 << dwell);
  assign dlev_raise = {dlev_next[15:0], 1'b0} > samples_next && dlev != 6'd63;
  assign dlev_lower = {dlev_next[15:0], 1'b0} < samples_next && dlev != 6'd0;
  assign h1_raise   = {h1_next[15:0], 1'b0} > samples_next && h1 != 5'd31;
  assign h1_lower   = {h1_next[15:0], 1'b0} < samples_next && h1 != 5'd0;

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
  assign h1_total_next   = h1_total + 10'(h1_new);
  assign dlev_total_next = dlev_total + 11'(dlev_new);
  assign h1_mean         = 5'((h1_total_next + ((10'd1 << tail_log) >> 1)) >> tail_log);
  assign dlev_mean       = 6'((dlev_total_next + ((11'd1 << tail_log) >> 1)) >> tail_log);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_odd   <= 1'b0;
      skip       <= '0;
      updates    <= '0;
      samples    <= '0;
      dlev_up    <= '0;
      h1_up      <= '0;
      h1         <= '0;
      dlev       <= '0;
      h1_total   <= '0;
      dlev_total <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
    end else begin
      if (valid)
        last_odd <= data[63];

      if (h1_load)
        h1 <= load_value[4:0];
      if (dlev_load)
        dlev <= load_value;

      if (start) begin
        // Discard first, because the codes have just left zero
        skip       <= discard;
        updates    <= '0;
        samples    <= '0;
        dlev_up    <= '0;
        h1_up      <= '0;
        h1_total   <= '0;
        dlev_total <= '0;
        busy       <= length != 0;
        done       <= length == 0;
      end else if (busy && valid) begin
        if (skip != 0) begin
          skip <= skip - 8'd1;
        end else if (!decide) begin
          samples <= samples_next;
          dlev_up <= dlev_next;
          h1_up   <= h1_next;
        end else begin
          // Step both codes and wait out the pipeline if either moved
          h1      <= h1_new;
          dlev    <= dlev_new;
          skip    <= (h1_new != h1 || dlev_new != dlev) ? discard : 8'd0;
          samples <= '0;
          dlev_up <= '0;
          h1_up   <= '0;
          updates <= updates + 8'd1;
          if (tail) begin
            h1_total   <= h1_total_next;
            dlev_total <= dlev_total_next;
          end

          // End on the tail's mean, because the walk itself dithers around the fixed point
          if (last) begin
            h1   <= h1_mean;
            dlev <= dlev_mean;
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end
  end

endmodule
