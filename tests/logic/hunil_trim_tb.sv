// Self-checking testbench of the trim logic around a behavioural ring.
`timescale 1ns / 1ps

module hunil_trim_tb;

  logic       ref_clk = 1'b0;
  logic       vco_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_mode = 1'b0;
  logic [4:0] code_in = '0;
  logic       code_load = 1'b0;
  logic [4:0] trim;
  logic       trim_done;
  logic [8:0] count;

  hunil_trim dut (.*);

  // 10 MHz reference
  always #50 ref_clk = ~ref_clk;

  // ring model: f(k) = base (1 + step k), slowed by ramp_share while it settles
  real base_mhz = 38.8;
  real step = 0.018;
  real ramp_share = 0.0;
  real ramp_until_ns = 0.0;

  function automatic real ring_mhz(input logic [4:0] code);
    real f;
    f = base_mhz * (1.0 + step * code);
    if ($realtime < ramp_until_ns)
      f = f * (1.0 - ramp_share);
    return f;
  endfunction

  always begin
    #(500.0 / ring_mhz(trim));
    vco_clk = ~vco_clk;
  end

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %0t ns: %s (trim %0d, done %b, count %0d)", $time, what, trim, trim_done, count);
    end
  endtask

  // the code a search must find: the highest whose 4 us count is at most 200
  function automatic int expected_code();
    int best = 0;
    for (int code = 0; code < 32; code++)
      if (base_mhz * (1.0 + step * code) * 4.0 <= 200.0)
        best = code;
    return best;
  endfunction

  task automatic reset_pulse();
    rst_n = 1'b0;
    #230;
    rst_n = 1'b1;
    #400;
  endtask

  task automatic search_case(input real base, input real ramp, input string name);
    int want;
    logic [4:0] found;
    base_mhz = base;
    ramp_share = ramp;
    reset_pulse();
    ramp_until_ns = $realtime + 2000.0;
    test_mode = 1'b1;
    #25000;
    want = expected_code();
    // a sixth window is run only when no trial was kept
    check(trim_done || want == 0, {name, ": search took longer than 25 us"});
    #5000;
    check(trim_done, {name, ": search did not finish"});
    // one count of slack either side of the boundary
    check(trim == want || (trim == want + 1 && base * (1.0 + step * (want + 1)) * 4.0 < 201.0)
          || (trim + 1 == want && base * (1.0 + step * want) * 4.0 > 199.0),
          {name, ": wrong code"});
    check(count >= $rtoi(base * (1.0 + step * trim) * 4.0) - 1
          && count <= $rtoi(base * (1.0 + step * trim) * 4.0) + 1, {name, ": wrong count"});
    found = trim;
    test_mode = 1'b0;
    #1000;
    check(trim == found, {name, ": code not held after test mode fell"});
  endtask

  initial begin
    // reset state
    #230;
    check(trim == 5'b10000, "reset code is not 16");
    check(!trim_done, "done during reset");
    rst_n = 1'b1;
    #500;

    // searches across the trim's reach
    search_case(38.8, 0.0, "typical");
    search_case(50.0 / (1.0 + 16 * 0.018) * 1.29, 0.0, "fast extreme");
    search_case(50.0 / (1.0 + 16 * 0.018) * 0.83, 0.0, "slow extreme");
    search_case(41.0, 0.0, "slow");

    // ring 11 % slow for 2 us after test mode rises: the settle must hide it
    search_case(40.0, 0.11, "ramping ring");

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
