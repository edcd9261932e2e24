// Reset test of rx_core

`timescale 1ns/1ps

module tb_reset;

  logic        ck312 = 1'b0;
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [47:0] q = '0;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;

  logic [31:0] reg_rdata;
  logic [2:0]  boost;
  logic        cal, far_idle;
  logic [5:0]  trim_even, trim_odd, trim_error;
  logic [4:0]  h1_even, h1_odd, h1_error;
  logic [5:0]  dlev;
  logic [63:0] data;
  logic        data_valid, ready, fail;

  int unknowns = 0;
  int checks = 0;
  int released_cycles = 0;
  int marks[7] = '{40, 80, 120, 160, 400, 1000, 3000};
  int seed = 7;

  rx_core dut (.*);

  // Run ck312 and clk with coincident rising edges
  always #1.6 ck312 = ~ck312;
  always #3.2 clk = ~clk;

  // Move q on every rising edge of ck312
  always @(posedge ck312)
    q <= 48'({$random(seed), $random(seed)});

  // Count clk cycles from the release of reset
  always @(posedge clk)
    if (rst_n === 1'b1)
      released_cycles++;

  task automatic check(input string label);
    int found;
    logic [142:0] outputs;
    found = unknowns;
    // Step through the addresses, because a read returns one clk edge later
    for (int address = 0; address < 32; address++) begin
      reg_addr = 5'(address);
      @(posedge clk);
      #0.1;
      outputs = {reg_rdata, boost, cal, far_idle, trim_even, trim_odd, trim_error, h1_even, h1_odd,
                 h1_error, dlev, data, data_valid, ready, fail};
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          unknowns++;
    end
    reg_addr = '0;
    checks++;
    $display("%s: %0d unknown output bits", label, unknowns - found);
  endtask

  initial begin
    // Assert reset with both clocks running, unless the run checks that unknowns are caught
    repeat (3) @(posedge clk);
    if (!$test$plusargs("no_reset"))
      #1 rst_n = 1'b0;
    #0.5;
    check("reset asserted");
    repeat (4) @(posedge clk);
    #1;
    check("reset held 4 cycles");

    // Release reset just after a rising edge of clk
    @(posedge clk);
    #0.2 rst_n = 1'b1;
    @(negedge clk);
    check("released");
    foreach (marks[i]) begin
      while (released_cycles < marks[i])
        @(negedge clk);
      check($sformatf("%0d cycles after release", released_cycles));
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0)
      $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
