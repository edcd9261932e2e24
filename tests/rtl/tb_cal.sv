// Offset search testbench

`timescale 1ns/1ps

module tb_cal;

  // Words still decided on the old code after a change
  localparam int Delay = 3;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              start = 1'b0;
  logic [7:0]        discard = 8'd8;
  logic              word_valid = 1'b0;
  logic [31:0]       decisions = '0;
  logic signed [5:0] trim;
  logic              busy, done, failed;

  int offset_uv;
  int step_uv = 1000;
  int errors = 0;
  int cases = 0;
  int gaps = 0;
  logic signed [5:0] pipe [Delay-1];

  rx_cal dut (.*);

  always #3.2 clk = ~clk;

  // Model the path with its delay and a spread of thresholds
  always @(posedge clk) begin
    word_valid <= 1'b0;
    if (gaps == 0 || ($urandom % 3) != 0) begin
      word_valid <= 1'b1;
      for (int i = 0; i < 32; i++)
        decisions[i] <= offset_uv + int'(pipe[Delay-2]) * step_uv + (i - 16) * 50 > 0;
      for (int k = Delay - 2; k > 0; k--)
        pipe[k] <= pipe[k-1];
      pipe[0] <= trim;
    end
  end

  typedef enum {Pass, Fail, Miss} outcome_t;

  task automatic run(input int offset, input outcome_t outcome);
    int ideal_milli;
    int error_milli;
    offset_uv = offset;
    cases++;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (!busy);
    @(negedge clk);
    ideal_milli = -offset * 1000 / step_uv;
    error_milli = int'(trim) * 1000 - ideal_milli;
    if (outcome == Miss) begin
      if (done && error_milli <= 1000 && error_milli >= -1000) begin
        errors++;
        $display("offset %0d uV: trim %0d found although too few words were discarded", offset, trim);
      end else begin
        $display("offset %0d uV: trim %0d, failed %0b, missed as expected", offset, trim, failed);
      end
    end else if (outcome == Fail) begin
      if (!failed || done) begin
        errors++;
        $display("offset %0d uV: expected a failure, got trim %0d failed %0b done %0b", offset, trim, failed, done);
      end else begin
        $display("offset %0d uV: failure reported, trim %0d", offset, trim);
      end
    end else if (failed || !done || error_milli > 1000 || error_milli < -1000) begin
      errors++;
      $display("offset %0d uV: trim %0d, ideal %0.3f, failed %0b: MISS", offset, trim,
               real'(ideal_milli) / 1000.0, failed);
    end else begin
      $display("offset %0d uV: trim %0d, ideal %0.3f", offset, trim, real'(ideal_milli) / 1000.0);
    end
  endtask

  initial begin
    for (int k = 0; k < Delay - 1; k++)
      pipe[k] = '0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Search offsets across the range
    $display("search with a word every cycle, delay %0d words, discard %0d", Delay, discard);
    for (int offset = -30900; offset <= 31500; offset += 2100)
      run(offset, Pass);
    run(0, Pass);
    run(-30600, Pass);
    run(31900, Pass);

    // Search with gaps between words
    $display("search with gaps between words");
    gaps = 1;
    run(12345, Pass);
    run(-7777, Pass);

    // Report offsets beyond the range
    $display("offsets beyond the range");
    run(40000, Fail);
    run(-40000, Fail);
    run(32600, Fail);
    run(-31600, Fail);

    // Discard the delay and the word that rx_cal's count register adds
    $display("discard one above the delay");
    gaps = 0;
    discard = 8'(Delay + 1);
    run(-17500, Pass);
    run(9100, Pass);

    // Miss with one word too few discarded
    $display("discard equal to the delay");
    discard = 8'(Delay);
    run(-17500, Miss);
    run(9100, Miss);

    $display("cal_cases = %0d", cases);
    $display("cal_errors = %0d", errors);
    $finish;
  end

endmodule
