// Bring-up sequencer

module rx_seq #(
  parameter int BiasCycles = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        boost_write,
  input  logic        cal_mode,
  input  logic        adapt_off,
  input  logic [7:0]  discard,
  input  logic [15:0] timeout,
  input  logic        word_valid,
  input  logic        cal_busy,
  input  logic        cal_done,
  input  logic        cal_failed,
  input  logic        lms_busy,
  input  logic        lms_done,
  input  logic        locked,
  output logic [3:0]  state,
  output logic [3:0]  failure,
  output logic        ready,
  output logic        fail,
  output logic        cal_start,
  output logic [1:0]  cal_path,
  output logic [2:0]  trim_store,
  output logic [2:0]  trim_select,
  output logic        lms_start,
  output logic        prbs_resync,
  output logic        cal,
  output logic        far_idle,
  output logic        calibrating,
  output logic        adapting,
  output logic        taps_off
);

  localparam logic [3:0] Reset = 4'd0, BiasWait = 4'd1, Boost = 4'd2, CalEven = 4'd3, CalOdd = 4'd4,
                         CalError = 4'd5, Adapt = 4'd6, Lock = 4'd7, Ready = 4'd8, Fail = 4'd9;

  // Give a time-out its state's number as failure code, and a failed search 8 plus its path
  localparam logic [3:0] NoFailure = 4'd0, NoCrossing = 4'd8;

  logic [15:0] timer;
  logic [7:0]  words;
  logic        entry;
  logic [3:0]  next_state;
  logic [3:0]  next_failure;
  logic        renew;
  assign calibrating = state == CalEven || state == CalOdd || state == CalError;
  assign cal_path    = state == CalOdd ? 2'd1 : state == CalError ? 2'd2 : 2'd0;

  // Choose the next state
  always_comb begin
    next_state   = state;
    next_failure = failure;
    case (state)
      Reset:
        next_state = BiasWait;
      BiasWait:
        if (timer == 16'(BiasCycles))
          next_state = Boost;
      Boost:
        if (word_valid && words == discard)
          next_state = CalEven;
      CalEven, CalOdd, CalError:
        if (!entry && !cal_busy && cal_failed) begin
          next_state   = Fail;
          next_failure = NoCrossing + 4'(cal_path);
        end else if (!entry && !cal_busy && cal_done) begin
          next_state = state == CalError ? (adapt_off ? Lock : Adapt) : state + 4'd1;
        end
      Adapt:
        if (!entry && !lms_busy && lms_done)
          next_state = Lock;
      Lock:
        if (!entry && locked)
          next_state = Ready;
      default: ;
    endcase

    // End a stalled state in its own time-out code
    if (state != Reset && state != Ready && state != Fail && next_state == state && timer >= timeout) begin
      next_state   = Fail;
      next_failure = state;
    end

    // Recalibrate on a new boost code
    if (boost_write && state >= Boost && state <= Ready)
      next_state = Boost;

    if (restart) begin
      next_state   = Reset;
      next_failure = NoFailure;
    end
  end

  assign renew = next_state != state || boost_write || restart;

  // Register the entry flag and the trim select, because the trims leave the block with 2 ns outside
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      entry       <= 1'b1;
      trim_select <= '0;
    end else begin
      entry       <= renew;
      trim_select <= {3{!renew}} & {next_state == CalError, next_state == CalOdd, next_state == CalEven};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= Reset;
      failure <= NoFailure;
      timer   <= '0;
      words   <= '0;
    end else begin
      state   <= next_state;
      failure <= next_failure;

      // Restart the timer and the word count in every new state
      if (renew) begin
        timer <= '0;
        words <= '0;
      end else begin
        if (timer != 16'hffff)
          timer <= timer + 16'd1;
        if (word_valid && words != 8'hff)
          words <= words + 8'd1;
      end
    end
  end

  assign ready       = state == Ready;
  assign fail        = state == Fail;
  assign cal_start   = calibrating && entry;
  assign lms_start   = adapting && entry;
  assign prbs_resync = state == Lock && entry;
  assign trim_store  = {3{!cal_busy && cal_done}} & trim_select;
  assign adapting    = state == Adapt;
  assign cal         = calibrating && cal_mode;
  assign far_idle    = calibrating && !cal_mode;
  assign taps_off    = state <= CalError;

endmodule
