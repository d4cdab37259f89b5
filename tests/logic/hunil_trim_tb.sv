// Self-checking testbench of the trim logic around the chip-level model's ring.
`timescale 1ns / 1ps

module hunil_trim_tb;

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

  // 10 MHz reference
  always #50 ref_clk = ~ref_clk;

  // the ring runs while en is high, unless it is broken
  bit ring_broken = 1'b0;

  always @(en or ring_broken)
    ring.running = en === 1'b1 && !ring_broken;

  // probes: reference edges, and the edge on which the gate opened, done rose and error rose
  int       ref_edges = 0;
  int       gates_opened = 0;
  int       first_gate_edge, done_edge, error_edge;
  realtime  first_gate_time;

  always @(posedge ref_clk) ref_edges++;

  always @(posedge dut.gate) begin
    gates_opened++;
    if (gates_opened == 1) begin
      first_gate_edge = ref_edges;
      first_gate_time = $realtime;
    end
  end

  always @(posedge trim_done) done_edge = ref_edges;
  always @(posedge trim_error) error_edge = ref_edges;

  string corners [3] = '{"tt", "ss_cold", "ff_hot"};
  string folder;
  int    failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0d ns: %s (trim %0d, done %b, error %b, count %0d)", $time, what, trim, trim_done,
               trim_error, count);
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

  // Raises test_mode between two reference edges and returns the edge count at that moment, so the
  // first edge after it is that count plus one.
  task automatic start_search(output int mark);
    gates_opened = 0;
    done_edge = 0;
    error_edge = 0;
    mark = ref_edges;
    test_mode = 1'b1;
  endtask

  // a finished search must hold the expected code, within one count of slack, and that code's count
  task automatic check_code(input string name);
    int want;
    bit above, below;

    want = expected_code();

    // One count of slack either side of the boundary, because the gate's phase against the ring
    // moves the count by one. A part whose gate holds a whole number of cycles has no such slack.
    above = want < 31 && trim == want + 1 && cycles(want + 1) < 201.0;
    below = trim + 1 == want && cycles(want) > 199.0 && !whole(cycles(want));
    check(trim == want || above || below, $sformatf("%s: wrong code, %0d expected", name, want));
    check(count >= $rtoi(cycles(trim)) - 1 && count <= $rtoi(cycles(trim)) + 1, {name, ": wrong count"});
    check(!trim_error, {name, ": error after a good search"});
    $display("%s: code %0d (expected %0d), count %0d", name, trim, want, count);
  endtask

  // a search that ended on an error: code 16, count 0, done low
  task automatic check_error(input string name);
    check(trim_error, {name, ": no error"});
    check(trim == 5'b10000, {name, ": code is not 16 after the error"});
    check(count == 0, {name, ": count is not 0 after the error"});
    check(!trim_done, {name, ": done with an error"});
  endtask

  // A good search without a reset before it, checked against the search length: done on the 244th
  // reference edge after test_mode, or the 288th when no trial kept its bit (code 0).
  task automatic good_search(input string name);
    int mark;
    logic [4:0] found;

    start_search(mark);
    #25000;
    check(trim_done || expected_code() == 0, {name, ": search took longer than 25 us"});
    #5000;
    check(trim_done, {name, ": search did not finish"});
    check_code(name);
    check(done_edge - mark == (trim == 0 ? 288 : 244),
          $sformatf("%s: done on edge %0d after test_mode", name, done_edge - mark));
    check(first_gate_edge - mark == 25, $sformatf("%s: first gate on edge %0d", name, first_gate_edge - mark));

    found = trim;
    test_mode = 1'b0;
    #1000;
    check(trim == found, {name, ": code not held after test mode fell"});
    check(trim_done && !trim_error, {name, ": done or error moved after test mode fell"});
  endtask

  task automatic search_case(input real scale, input real slow_share, input string name);
    ring.scale = scale;
    reset_pulse();
    ring.slow_start(slow_share, 2000.0);
    good_search(name);
  endtask

  // A ring that makes no edge with en high. The count register still holds the last search's count
  // unless reset, so the case runs once after a reset and once straight after a good search.
  task automatic stopped_ring_case(input bit with_reset, input string name);
    int mark;

    if (with_reset)
      reset_pulse();
    ring_broken = 1'b1;
    #30;
    start_search(mark);
    #10000;
    check_error(name);
    check(error_edge - mark == 67, $sformatf("%s: error on edge %0d after test_mode", name, error_edge - mark));
    check(gates_opened == 1, $sformatf("%s: %0d gates opened", name, gates_opened));

    // the search stays ended while test mode is held
    #25000;
    check_error({name, ", test mode held"});
    check(gates_opened == 1, $sformatf("%s: %0d gates opened with test mode held", name, gates_opened));
    test_mode = 1'b0;
    #1000;
    check_error({name, ", test mode low"});
    ring_broken = 1'b0;
    $display("%s: error on edge %0d after test_mode", name, error_edge - mark);
  endtask

  // en rises some time after test_mode; the ring wakes up 11 % slow for 2 us
  task automatic late_enable_case(input int delay_ns, input string name);
    int mark, en_mark;
    realtime en_time;

    ring.scale = 1.0;
    reset_pulse();
    en = 1'b0;
    #30;
    start_search(mark);
    #(delay_ns);
    check(gates_opened == 0 && !trim_done && !trim_error && trim == 5'b10000,
          {name, ": search went on with en low"});
    en_mark = ref_edges;
    en_time = $realtime;
    en = 1'b1;
    ring.slow_start(0.11, 2000.0);
    #30000;
    check(trim_done, {name, ": search did not finish"});
    check_code(name);

    // the first gate opens on the 24th edge after en rises, or the 25th after test_mode if that is later
    check(first_gate_time - en_time >= 2000.0,
          $sformatf("%s: first gate %0.1f ns after en", name, first_gate_time - en_time));
    check(first_gate_edge - en_mark >= 24 && first_gate_edge - mark >= 25,
          $sformatf("%s: first gate on edge %0d after en", name, first_gate_edge - en_mark));
    check(first_gate_edge - en_mark == 24 || first_gate_edge - mark == 25,
          $sformatf("%s: first gate on edge %0d after en, %0d after test_mode", name,
                    first_gate_edge - en_mark, first_gate_edge - mark));
    $display("%s: first gate %0.1f ns and %0d edges after en, done on edge %0d after en", name,
             first_gate_time - en_time, first_gate_edge - en_mark, done_edge - en_mark);
    test_mode = 1'b0;
    #1000;
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", folder)) $fatal(1, "no +parameters= folder");

    // reset state
    #230;
    check(trim == 5'b10000, "reset code is not 16");
    check(!trim_done, "done during reset");
    check(!trim_error, "error during reset");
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

    // stopped ring after reset, then straight after a good search with its count still held
    stopped_ring_case(1'b1, "stopped ring after reset");
    search_case(1.0, 0.0, "tt before the stopped ring");
    stopped_ring_case(1'b0, "stopped ring after a good search");

    // the error clears when the next search starts and the search is good
    begin
      int mark;
      start_search(mark);
      wait (ref_edges == mark + 4);
      #30;
      check(!trim_error && !trim_done, "error not cleared at the start of the next search");
      test_mode = 1'b0;
      #500;
      good_search("tt after the stopped ring");
    end

    // en rising after test_mode, within the test_mode synchroniser, in the settle and long after
    late_enable_case(30, "en 30 ns after test_mode");
    late_enable_case(130, "en 130 ns after test_mode");
    late_enable_case(2330, "en 2.33 us after test_mode");
    late_enable_case(5030, "en 5.03 us after test_mode");

    // en falling during the settle restarts the wake-up wait
    begin
      int mark, en_mark;
      reset_pulse();
      start_search(mark);
      #1030;
      en = 1'b0;
      #500;
      en_mark = ref_edges;
      en = 1'b1;
      #30000;
      check(trim_done, "en low in the settle: search did not finish");
      check_code("en low in the settle");
      check(first_gate_edge - en_mark == 24,
            $sformatf("en low in the settle: first gate on edge %0d after en rose again", first_gate_edge - en_mark));
      test_mode = 1'b0;
      #1000;
    end

    // en falling in the middle of the second window ends the search with an error
    begin
      int mark, fall_mark;
      reset_pulse();
      start_search(mark);
      wait (gates_opened == 2);
      #2030;
      fall_mark = ref_edges;
      en = 1'b0;
      #500;
      check_error("en falling in a window");
      check(error_edge - fall_mark == 3,
            $sformatf("en falling in a window: error on edge %0d after en fell", error_edge - fall_mark));

      // en back high with test mode held: no new window, the error stays
      #500;
      en = 1'b1;
      #30000;
      check_error("en back high after the fall");
      check(gates_opened == 2, $sformatf("en back high after the fall: %0d gates opened", gates_opened));
      test_mode = 1'b0;
      #1000;
      check_error("test mode low after the fall");
      good_search("tt after en fell in a window");
    end

    // en falling 30 ns after the last gate closed, where the ring stops before the count is taken
    begin
      int mark;
      reset_pulse();
      start_search(mark);
      repeat (5) @(negedge dut.gate);
      #30;
      en = 1'b0;
      #1000;
      check_error("en falling as the last gate closed");
      test_mode = 1'b0;
      en = 1'b1;
      #1000;
    end

    // en falling after a search ended leaves its result
    begin
      logic [4:0] found;
      reset_pulse();
      good_search("tt before en falls");
      found = trim;
      en = 1'b0;
      #3000;
      check(trim == found && trim_done && !trim_error, "result moved when en fell after the search");
      en = 1'b1;
      #1000;
    end

    // en low for a whole search: no window opens, and neither done nor error rises
    begin
      int mark;
      reset_pulse();
      en = 1'b0;
      #30;
      start_search(mark);
      #40000;
      check(gates_opened == 0, $sformatf("en low throughout: %0d gates opened", gates_opened));
      check(trim == 5'b10000 && !trim_done && !trim_error && count == 0, "en low throughout: outputs moved");
      test_mode = 1'b0;
      #1000;
      check(trim == 5'b10000 && !trim_done && !trim_error, "en low throughout: outputs moved after test mode fell");
      en = 1'b1;
      #1000;
    end

    // reset clears an error
    stopped_ring_case(1'b1, "stopped ring before a reset");
    reset_pulse();
    check(!trim_error && !trim_done && trim == 5'b10000, "reset did not clear the error");

    // stored code at boot, reference running
    reset_pulse();
    code_in = 5'b00101;
    code_load = 1'b1;
    #300;
    code_load = 1'b0;
    #300;
    check(trim == 5'b00101, "stored code not loaded");
    check(!$isunknown({trim, trim_done, trim_error, count}), "unknown output after boot load");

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
