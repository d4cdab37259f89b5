// Runs the receiver model on a stimulus file and writes each bit's decision and bit-centre level.
`timescale 1ns / 1ps

module hunil_model_run;

  hunil_rx_model receiver ();

  string  parameters, stimulus, results, key;
  int     fd, out, n, code, seed, count, preamble, index, errors, checked, sent_value, prbs;
  real    bit_start, bit_period, sample_delay, phase60, tone_low, tone_high, step_size, vin_mv;
  bit     read, started, quiet;
  real    centre_mv, edge_mv;

  task fail(input string message);
    $display("model run error: %s", message);
    $fatal(1);
  endtask

  // PRBS7, x^7 + x^6 + 1, all-ones seed
  function int prbs_next();
    int feedback;
    prbs_next = (prbs >> 6) & 1;
    feedback = ((prbs >> 6) ^ (prbs >> 5)) & 1;
    prbs = ((prbs << 1) | feedback) & 7'h7f;
  endfunction

  task one_bit(input int value, input real mv, input bit counted);
    if (!started) begin
      receiver.idle(bit_start * 1e9, step_size * 1e9);
      started = 1;
    end
    receiver.receive_bit(value, mv, bit_period * 1e9, sample_delay * 1e9, phase60, tone_low * 1e-9,
                         tone_high * 1e-9, step_size * 1e9, read, centre_mv, edge_mv);
    if (counted) begin
      checked++;
      if (read != value) errors++;
    end
    if (!quiet)
      $fdisplay(out, "bit %0d sent %0d read %0d centre_mv %.4f edge_mv %.4f amplitude_mv %.4f delay_ns %.4f up_ns %.4f dn_ns %.4f",
                index, value, read, centre_mv, edge_mv, mv, receiver.window_delay, receiver.window_up,
                receiver.window_dn);
    index++;
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) fail("no +parameters=");
    if (!$value$plusargs("stimulus=%s", stimulus)) fail("no +stimulus=");
    if (!$value$plusargs("results=%s", results)) fail("no +results=");
    receiver.load(parameters);

    code = -1; seed = 1; bit_start = -1; bit_period = -1; sample_delay = -1; phase60 = 0;
    tone_low = 40e6; tone_high = 60e6; step_size = 0.5e-9; quiet = 0;
    started = 0; index = 0; errors = 0; checked = 0; prbs = 7'h7f;
    out = $fopen(results, "w");
    if (out == 0) fail({"cannot write ", results});
    fd = $fopen(stimulus, "r");
    if (fd == 0) fail({"no stimulus file ", stimulus});

    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s", key);
      if (n != 1) break;
      if (started && key != "bit" && key != "prbs") fail({key, " after the first bit"});
      if (key == "code")
        n = $fscanf(fd, "%d\n", code);
      else if (key == "seed")
        n = $fscanf(fd, "%d\n", seed);
      else if (key == "bit_start")
        n = $fscanf(fd, "%f\n", bit_start);
      else if (key == "bit_period")
        n = $fscanf(fd, "%f\n", bit_period);
      else if (key == "sample_delay")
        n = $fscanf(fd, "%f\n", sample_delay);
      else if (key == "phase60")
        n = $fscanf(fd, "%f\n", phase60);
      else if (key == "tones")
        n = $fscanf(fd, "%f %f\n", tone_low, tone_high);
      else if (key == "step")
        n = $fscanf(fd, "%f\n", step_size);
      else if (key == "quiet") begin n = 1; quiet = 1; end
      else if (key == "bit" || key == "prbs") begin
          if (!started) begin
            if (code < 0 || code > 31 || bit_start < 0 || bit_period <= 0 || sample_delay <= 0)
              fail("code, bit_start, bit_period and sample_delay come before the bits");
            receiver.start(code, seed);
          end
          if (key == "bit") begin
            // value, level, 1 when the bit counts as data
            n = $fscanf(fd, "%d %f %d\n", sent_value, vin_mv, count);
            if (n != 3) fail("bad bit line");
            one_bit(sent_value, vin_mv, count != 0);
          end else begin
            // count, level, preamble bits (alternating, not counted), then PRBS7 bits
            n = $fscanf(fd, "%d %f %d\n", count, vin_mv, preamble);
            if (n != 3) fail("bad prbs line");
            for (int i = 0; i < preamble; i++) one_bit((i + 1) % 2, vin_mv, 0);
            for (int i = 0; i < count; i++) one_bit(prbs_next(), vin_mv, 1);
          end
        end
      else
        fail({"unknown stimulus line ", key});
      if (n < 1) fail({"no value for ", key});
    end
    $fclose(fd);
    if (!started) fail("no bits in the stimulus");

    $fdisplay(out, "bits_checked = %0d", checked);
    $fdisplay(out, "bit_errors = %0d", errors);
    $fclose(out);
    $finish;
  end

endmodule
