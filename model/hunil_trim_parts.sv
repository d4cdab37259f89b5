// Runs the trim search through the trim logic for a list of parts, each a ring table and a scale.
`timescale 1ns / 1ps

module hunil_trim_parts;

  logic       ref_clk = 1'b0;
  logic       vco_clk;
  logic       rst_n = 1'b0;
  logic       en = 1'b1;
  logic       test_mode = 1'b0;
  logic [4:0] code_in = '0;
  logic       code_load = 1'b0;
  logic [4:0] trim;
  logic       trim_done;
  logic       trim_error;
  logic [8:0] count;

  hunil_trim dut (.*);
  hunil_ring_model ring (.trim, .vco_clk);

  always #50 ref_clk = ~ref_clk;

  // the longest search takes 288 reference cycles
  localparam int MaxCycles = 400;

  string parts, results, key, path;
  int    input_file, output_file, fields, index, cycles;
  real   scale;

  initial begin
    if (!$value$plusargs("parts=%s", parts)) $fatal(1, "no +parts=");
    if (!$value$plusargs("results=%s", results)) $fatal(1, "no +results=");
    input_file = $fopen(parts, "r");
    if (input_file == 0) $fatal(1, "no parts file %s", parts);
    output_file = $fopen(results, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", results);

    while ($fscanf(input_file, "%s", key) == 1) begin
      if (key == "table") begin
        if ($fscanf(input_file, "%s\n", path) != 1) $fatal(1, "table line with no path");
        ring.load(path);
      end else if (key == "part") begin
        if ($fscanf(input_file, "%d %f\n", index, scale) != 2) $fatal(1, "bad part line");
        if (!ring.loaded) $fatal(1, "part %0d comes before any table", index);
        ring.scale = scale;

        rst_n = 1'b0;
        #230;
        rst_n = 1'b1;
        #400;
        test_mode = 1'b1;
        cycles = 0;
        while (!trim_done && !trim_error && cycles < MaxCycles) begin
          @(posedge ref_clk);
          cycles++;
        end
        $fdisplay(output_file, "part %0d code %0d count %0d done %0d cycles %0d",
                  index, trim, count, trim_done, cycles);
        test_mode = 1'b0;
        #1000;
      end else begin
        $fatal(1, "unknown line %s in %s", key, parts);
      end
    end

    $fclose(input_file);
    $fclose(output_file);
    $finish;
  end

endmodule
