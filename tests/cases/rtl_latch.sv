// Latch case for the synthesis check

module latch_case (
  input  logic       enable,
  input  logic [1:0] value,
  output logic [1:0] held
);

  // Leave held unassigned while enable is low, so that it becomes a latch
  always @* begin
    if (enable)
      held = value;
  end

endmodule
