// Self-checking testbench of the trim logic around the chip-level model's ring.
`timescale 1ns / 1ps

module hunil_trim_tb;

  logic       ref_clk = 1'b0;
  logic       vco_clk;
  logic       rst_n = 1'b0;
  logic       test_mode = 1'b0;
  logic [4:0] code_in = '0;
  logic       code_load = 1'b0;
  logic [4:0] trim;
  logic       trim_done;
  logic [8:0] count;

  hunil_trim dut (.*);
  hunil_ring_model ring (.trim, .vco_clk);

  // 10 MHz reference
  always #50 ref_clk = ~ref_clk;

  string corners [3] = '{"tt", "ss_cold", "ff_hot"};
  string folder;
  int    failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0d ns: %s (trim %0d, done %b, count %0d)", $time, what, trim, trim_done, count);
    end
  endtask

  // ring cycles in the 4 us gate at a code, for the part the ring model holds now
  function automatic real cycles(input int code);
    return ring.ring_hz[code] * ring.scale * 4.0e-6;
  endfunction

  function automatic bit whole(input real value);
    return value - $floor(value + 0.5) < 1.0e-6 && $floor(value + 0.5) - value < 1.0e-6;
  endfunction

  // the code a search must find: the highest whose 4 us count is at most 200
  function automatic int expected_code();
    int best = 0;
    for (int code = 0; code < 32; code++)
      if (cycles(code) <= 200.0)
        best = code;
    return best;
  endfunction

  task automatic reset_pulse();
    rst_n = 1'b0;
    #230;
    rst_n = 1'b1;
    #400;
  endtask

  task automatic search_case(input real scale, input real slow_share, input string name);
    int want;
    bit above, below;
    logic [4:0] found;

    ring.scale = scale;
    reset_pulse();
    ring.slow_start(slow_share, 2000.0);
    test_mode = 1'b1;
    #25000;
    want = expected_code();

    // a sixth window is run only when no trial was kept
    check(trim_done || want == 0, {name, ": search took longer than 25 us"});
    #5000;
    check(trim_done, {name, ": search did not finish"});

    // One count of slack either side of the boundary, because the gate's phase against the ring
    // moves the count by one. A part whose gate holds a whole number of cycles has no such slack.
    above = want < 31 && trim == want + 1 && cycles(want + 1) < 201.0;
    below = trim + 1 == want && cycles(want) > 199.0 && !whole(cycles(want));
    check(trim == want || above || below, $sformatf("%s: wrong code, %0d expected", name, want));
    check(count >= $rtoi(cycles(trim)) - 1 && count <= $rtoi(cycles(trim)) + 1, {name, ": wrong count"});

    $display("%s: code %0d (expected %0d), count %0d", name, trim, want, count);
    found = trim;
    test_mode = 1'b0;
    #1000;
    check(trim == found, {name, ": code not held after test mode fell"});
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", folder)) $fatal(1, "no +parameters= folder");

    // reset state
    #230;
    check(trim == 5'b10000, "reset code is not 16");
    check(!trim_done, "done during reset");
    rst_n = 1'b1;
    #500;

    // searches on each corner's table, for a nominal part and parts at the ends of the reach
    foreach (corners[i]) begin
      int nominal;
      ring.load({folder, "/", corners[i], ".txt"});
      ring.scale = 1.0;
      nominal = expected_code();
      search_case(1.0, 0.0, {corners[i], " nominal"});
      search_case(49.8e6 / ring.ring_hz[31], 0.0, {corners[i], " slow part, code 31 at 49.8 MHz"});
      search_case(50.2e6 / ring.ring_hz[0], 0.0, {corners[i], " fast part, code 0 at 50.2 MHz"});
      search_case(0.9 * 49.8e6 / ring.ring_hz[31], 0.0, {corners[i], " part slower than the reach"});
      search_case(1.1 * 50.2e6 / ring.ring_hz[0], 0.0, {corners[i], " part faster than the reach"});

      // parts whose final code counts exactly 200, which must be kept
      search_case(50.0e6 / ring.ring_hz[31], 0.0, {corners[i], " code 31 at exactly 50 MHz"});
      search_case(50.0e6 / ring.ring_hz[nominal], 0.0, $sformatf("%s code %0d at exactly 50 MHz", corners[i], nominal));
    end

    // ring 11 % slow for 2 us after test mode rises: the settle must hide it
    ring.load({folder, "/tt.txt"});
    search_case(1.0, 0.11, "tt ramping ring");

    // stored code at boot, reference running
    reset_pulse();
    code_in = 5'b00101;
    code_load = 1'b1;
    #300;
    code_load = 1'b0;
    #300;
    check(trim == 5'b00101, "stored code not loaded");
    check(!$isunknown({trim, trim_done, count}), "unknown output after boot load");

    // code_load is ignored during a search
    test_mode = 1'b1;
    #1000;
    code_in = 5'b11111;
    code_load = 1'b1;
    #300;
    code_load = 1'b0;
    check(trim != 5'b11111, "stored code taken during a search");
    #30000;
    test_mode = 1'b0;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
