// Receiver lane logic

module rx_core (
  input  logic        ck312,
  input  logic        clk,
  input  logic        rst_n,
  input  logic [47:0] q,
  input  logic        reg_write,
  input  logic [4:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic [2:0]  boost,
  output logic        cal,
  output logic        far_idle,
  output logic [5:0]  trim_even,
  output logic [5:0]  trim_odd,
  output logic [5:0]  trim_error,
  output logic [4:0]  h1_even,
  output logic [4:0]  h1_odd,
  output logic [4:0]  h1_error,
  output logic [5:0]  dlev,
  output logic [63:0] data,
  output logic        data_valid,
  output logic        ready,
  output logic        fail
);

  logic              restart, prbs31, cal_mode, adapt_off;
  logic              boost_write, h1_write, dlev_write, count_clear;
  logic [7:0]        discard;
  logic [15:0]       timeout;
  logic [3:0]        dwell;
  logic [7:0]        length;
  logic signed [4:0] slip;
  logic [5:0]        trim_even_held, trim_odd_held, trim_error_held;

  logic [31:0]       error;
  logic [3:0]        state, failure;
  logic              cal_start, cal_busy, cal_done, cal_failed;
  logic [1:0]        cal_path;
  logic [2:0]        trim_store, trim_select;
  logic [31:0]       decisions;
  logic [5:0]        trim_found;
  logic              lms_start, lms_busy, lms_done;
  logic [4:0]        h1;
  logic [5:0]        dlev_adapted;
  logic              calibrating, adapting, taps_off;
  logic              prbs_resync, locked;
  logic [31:0]       error_count, bits_checked;

  rx_regs regs (
    .clk, .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .restart, .prbs31, .cal_mode, .adapt_off, .boost, .boost_write, .h1_write, .dlev_write,
    .count_clear, .discard, .timeout, .dwell, .length, .slip,
    .trim_store, .trim_found,
    .trim_even(trim_even_held), .trim_odd(trim_odd_held), .trim_error(trim_error_held),
    .h1, .dlev(dlev_adapted), .state, .failure, .ready, .locked, .fail, .error_count, .bits_checked
  );

  rx_gearbox gearbox (
    .ck312, .clk, .rst_n, .q, .slip, .data, .error, .valid(data_valid)
  );

  rx_seq seq (
    .clk, .rst_n, .restart, .boost_write, .cal_mode, .adapt_off, .discard, .timeout,
    .word_valid(data_valid), .cal_busy, .cal_done, .cal_failed, .lms_busy, .lms_done, .locked,
    .state, .failure, .ready, .fail, .cal_start, .cal_path, .trim_store, .trim_select, .lms_start, .prbs_resync,
    .cal, .far_idle, .calibrating, .adapting, .taps_off
  );

  // Feed the search the decisions of the path under calibration
  always_comb begin
    for (int m = 0; m < 32; m++)
      decisions[m] = cal_path == 2'd1 ? data[2 * m + 1] : cal_path == 2'd2 ? error[m] : data[2 * m];
  end

  rx_cal cal_search (
    .clk, .rst_n, .start(cal_start), .discard,
    .word_valid(data_valid && calibrating), .decisions,
    .trim(trim_found), .busy(cal_busy), .done(cal_done), .failed(cal_failed)
  );

  rx_lms lms (
    .clk, .rst_n, .start(lms_start), .discard, .dwell, .length,
    .h1_load(h1_write), .dlev_load(dlev_write), .load_value(reg_wdata[5:0]),
    .data, .error, .valid(data_valid && adapting),
    .h1, .dlev(dlev_adapted), .busy(lms_busy), .done(lms_done)
  );

  rx_prbs prbs (
    .clk, .rst_n, .prbs31, .resync(prbs_resync), .clear(count_clear), .data, .valid(data_valid),
    .locked, .error_count, .bits_checked
  );

  // Show the search code on the path under calibration
  assign trim_even  = trim_select[0] ? trim_found : trim_even_held;
  assign trim_odd   = trim_select[1] ? trim_found : trim_odd_held;
  assign trim_error = trim_select[2] ? trim_found : trim_error_held;

  // Hold the taps at zero until calibration ends
  assign h1_even  = taps_off ? 5'd0 : h1;
  assign h1_odd   = taps_off ? 5'd0 : h1;
  assign h1_error = taps_off ? 5'd0 : h1;
  assign dlev     = taps_off ? 6'd0 : dlev_adapted;

endmodule
