// Register block

module rx_regs (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              reg_write,
  input  logic [4:0]        reg_addr,
  // The widest register is 16 bits, so reg_wdata[31:16] is never read
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]       reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]       reg_rdata,

  output logic              restart,
  output logic              prbs31,
  output logic              cal_mode,
  output logic              adapt_off,
  output logic [2:0]        boost,
  output logic              boost_write,
  output logic              h1_write,
  output logic              dlev_write,
  output logic              count_clear,
  output logic [7:0]        discard,
  output logic [15:0]       timeout,
  output logic [3:0]        dwell,
  output logic [7:0]        length,
  output logic signed [4:0] slip,

  input  logic [2:0]        trim_store,
  input  logic [5:0]        trim_found,
  output logic [5:0]        trim_even,
  output logic [5:0]        trim_odd,
  output logic [5:0]        trim_error,

  input  logic [4:0]        h1,
  input  logic [5:0]        dlev,
  input  logic [3:0]        state,
  input  logic [3:0]        failure,
  input  logic              ready,
  input  logic              locked,
  input  logic              fail,
  input  logic [31:0]       error_count,
  input  logic [31:0]       bits_checked
);

  // Set boost from the model, discard above the code-to-q delay and slip from the stream order
  localparam logic [2:0]        BoostReset   = 3'd0;
  localparam logic [7:0]        DiscardReset = 8'd8;
  localparam logic [15:0]       TimeoutReset = 16'd4096;
  localparam logic [3:0]        DwellReset   = 4'd4;
  localparam logic [7:0]        LengthReset  = 8'd128;
  localparam logic signed [4:0] SlipReset    = 5'sd0;

  localparam logic [4:0] Control = 5'd0, Boost = 5'd1, H1 = 5'd2, Dlev = 5'd3, TrimEven = 5'd4,
                         TrimOdd = 5'd5, TrimError = 5'd6, Discard = 5'd7, Status = 5'd8,
                         ErrorCount = 5'd9, BitsChecked = 5'd10, Timeout = 5'd11, Lms = 5'd12,
                         Slip = 5'd13;

  logic write_control, write_trim_even, write_trim_odd, write_trim_error;

  assign write_control    = reg_write && reg_addr == Control;
  assign boost_write      = reg_write && reg_addr == Boost;
  assign h1_write         = reg_write && reg_addr == H1;
  assign dlev_write       = reg_write && reg_addr == Dlev;
  assign write_trim_even  = reg_write && reg_addr == TrimEven;
  assign write_trim_odd   = reg_write && reg_addr == TrimOdd;
  assign write_trim_error = reg_write && reg_addr == TrimError;
  assign count_clear      = reg_write && reg_addr == ErrorCount;
  assign restart          = write_control && reg_wdata[0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs31     <= 1'b0;
      cal_mode   <= 1'b0;
      adapt_off  <= 1'b0;
      boost      <= BoostReset;
      discard    <= DiscardReset;
      timeout    <= TimeoutReset;
      dwell      <= DwellReset;
      length     <= LengthReset;
      slip       <= SlipReset;
      trim_even  <= '0;
      trim_odd   <= '0;
      trim_error <= '0;
    end else begin
      if (write_control) begin
        prbs31    <= reg_wdata[1];
        cal_mode  <= reg_wdata[2];
        adapt_off <= reg_wdata[3];
      end
      if (boost_write)
        boost <= reg_wdata[2:0];
      if (reg_write && reg_addr == Discard)
        discard <= reg_wdata[7:0];
      if (reg_write && reg_addr == Timeout)
        timeout <= reg_wdata[15:0];
      if (reg_write && reg_addr == Lms) begin
        dwell  <= reg_wdata[3:0];
        length <= reg_wdata[15:8];
      end
      if (reg_write && reg_addr == Slip)
        slip <= reg_wdata[4:0];

      // Take the trims from calibration or from a write
      if (trim_store[0])
        trim_even <= trim_found;
      else if (write_trim_even)
        trim_even <= reg_wdata[5:0];
      if (trim_store[1])
        trim_odd <= trim_found;
      else if (write_trim_odd)
        trim_odd <= reg_wdata[5:0];
      if (trim_store[2])
        trim_error <= trim_found;
      else if (write_trim_error)
        trim_error <= reg_wdata[5:0];
    end
  end

  // Register the read, because reg_addr and reg_rdata each leave 2 ns of the cycle outside
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        Control:     reg_rdata <= {28'd0, adapt_off, cal_mode, prbs31, 1'b0};
        Boost:       reg_rdata <= {29'd0, boost};
        H1:          reg_rdata <= {27'd0, h1};
        Dlev:        reg_rdata <= {26'd0, dlev};
        TrimEven:    reg_rdata <= {26'd0, trim_even};
        TrimOdd:     reg_rdata <= {26'd0, trim_odd};
        TrimError:   reg_rdata <= {26'd0, trim_error};
        Discard:     reg_rdata <= {24'd0, discard};
        Status:      reg_rdata <= {21'd0, fail, locked, ready, failure, state};
        ErrorCount:  reg_rdata <= error_count;
        BitsChecked: reg_rdata <= bits_checked;
        Timeout:     reg_rdata <= {16'd0, timeout};
        Lms:         reg_rdata <= {16'd0, length, 4'd0, dwell};
        Slip:        reg_rdata <= {27'd0, slip};
        default:     reg_rdata <= '0;
      endcase
    end
  end

endmodule
