// Ring oscillator of the chip-level model, for the trim logic's benches.
`timescale 1ns / 1ps

module hunil_ring_model (
    input  logic [4:0] trim,
    output logic       vco_clk
);

  real ring_hz [0:31];
  real scale = 1.0;
  bit  running = 1'b1;
  real slow_share = 0.0;
  real slow_until = 0.0;
  bit  loaded = 1'b0;

  // ring_freq lines of a model parameter file
  task automatic load(input string path);
    int    fd, fields, code;
    real   hz;
    string key, line;
    bit    known [0:31];

    foreach (known[i]) known[i] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ring model: no parameter file %s", path);

    while ($fgets(line, fd) > 0) begin
      key = "";
      fields = $sscanf(line, "%s %d %f", key, code, hz);
      if (key != "ring_freq") continue;
      if (fields != 3 || code < 0 || code > 31)
        $fatal(1, "ring model: bad ring_freq line in %s: %s", path, line);
      if (!(hz > 0.0))
        $fatal(1, "ring model: ring_freq %0d is not positive in %s", code, path);
      ring_hz[code] = hz;
      known[code] = 1'b1;
    end
    $fclose(fd);

    foreach (known[i])
      if (!known[i]) $fatal(1, "ring model: no ring_freq for code %0d in %s", i, path);
    loaded = 1'b1;
  endtask

  // the ring runs a share slow for a while from now, as it does while its bias settles
  task automatic slow_start(input real share, input real length_ns);
    slow_share = share;
    slow_until = $realtime + length_ns;
  endtask

  function automatic real frequency_hz(input logic [4:0] code);
    real hz;
    hz = ring_hz[code] * scale;
    if ($realtime < slow_until)
      hz = hz * (1.0 - slow_share);
    if (!(hz > 0.0)) $fatal(1, "ring model: frequency %g Hz at code %0d", hz, code);
    return hz;
  endfunction

  // Edges are placed on an absolute time line, so the 1 ps rounding of each delay never adds up
  // over a 4 us gate. A stopped ring holds its output low, as the powered-down receiver does, and
  // a half cycle under way when it stops makes no edge.
  real next_edge;

  initial begin
    vco_clk = 1'b0;
    wait (loaded);
    next_edge = $realtime;
    forever begin
      if ($isunknown(trim) || !running) begin
        vco_clk = 1'b0;
        @(trim or running);
        next_edge = $realtime;
      end else begin
        next_edge = next_edge + 0.5e9 / frequency_hz(trim);
        #(next_edge - $realtime);
        if (running)
          vco_clk = ~vco_clk;
      end
    end
  end

endmodule
