// Reset test of the trim logic: every output must be known during and after reset.
`timescale 1ns / 1ps

module hunil_trim_reset_tb;

  logic       ref_clk = 1'b0;
  logic       vco_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b1;
  logic       test_mode = 1'b0;
  logic [4:0] code_in = '0;
  logic       code_load = 1'b0;
  logic [4:0] trim;
  logic       trim_done;
  logic       trim_error;
  logic [8:0] count;

  hunil_trim dut (.*);

  always #50 ref_clk = ~ref_clk;
  always #10 vco_clk = ~vco_clk;

  int unknown = 0;

  task automatic sample(input string when);
    logic [15:0] outputs;
    outputs = {trim, trim_done, trim_error, count};
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown++;
        $display("unknown output bit %0d %s", bit_index, when);
      end
  endtask

  // reset asserted 1 ns into the run, before any clock edge
  initial begin
    #1 rst_n = 1'b0;
    #4 sample("at the start of reset");
    #300 sample("in reset");
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    #1 sample("after release");
    test_mode = 1'b1;
    repeat (30) @(posedge ref_clk);
    #1 sample("in a search");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
