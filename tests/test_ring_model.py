import os
import subprocess
import tempfile

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RING = os.path.join(ROOT, "model", "hunil_ring_model.sv")

# counts rising edges over 4 us windows at two codes, scaled, with a slow start, stopped and restarted
PROBE = """`timescale 1ns / 1ps
module probe;
  logic [4:0] trim = 5'd3;
  logic vco_clk;
  int edges = 0;
  string path;
  hunil_ring_model ring (.trim, .vco_clk);
  always @(posedge vco_clk) edges++;
  task window(input string name);
    edges = 0;
    #4000;
    $display("%s = %0d", name, edges);
  endtask
  initial begin
    void'($value$plusargs("table=%s", path));
    ring.load(path);
    #1;
    window("code3");
    trim = 5'd7;
    #100;
    window("code7");
    ring.scale = 0.5;
    #100;
    window("half");
    ring.scale = 1.0;
    ring.slow_start(0.5, 2000.0);
    window("slow");
    ring.running = 1'b0;
    window("stopped");
    $display("stopped_level = %0d", vco_clk);
    ring.running = 1'b1;
    window("restarted");
    $finish;
  end
endmodule
"""


def table(freqs, extra=""):
    return extra + "".join(f"ring_freq {code} {hz:.6e}\n" for code, hz in freqs.items())


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        probe = os.path.join(folder, "probe.sv")
        data = os.path.join(folder, "table.txt")
        binary = os.path.join(folder, "probe.vvp")
        with open(probe, "w") as handle:
            handle.write(PROBE)
        with open(data, "w") as handle:
            handle.write(text)
        subprocess.run(["iverilog", "-g2012", "-s", "probe", "-o", binary, probe, RING], check=True)
        result = subprocess.run(["vvp", "-n", binary, f"+table={data}"], capture_output=True, text=True)
        counts = {}
        for line in result.stdout.splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[1] == "=":
                counts[fields[0]] = int(fields[2])
        return result.returncode, counts, result.stdout


def base():
    freqs = {code: 50e6 for code in range(32)}
    freqs[3] = 25e6
    freqs[7] = 60e6
    return freqs


def test_known_frequencies_scale_and_slow_start():
    status, counts, output = run(table(base(), "# from a test\nvdd 1.8\nfilter_tau 3e-08\n\n"))
    assert status == 0, output
    assert counts["code3"] in (100, 101)
    assert counts["code7"] in (240, 241)
    assert counts["half"] in (120, 121)
    # half speed for 2 us, then full: 60 + 120 cycles
    assert 179 <= counts["slow"] <= 181


def test_stopped_ring_makes_no_edge_and_restarts():
    status, counts, output = run(table(base()))
    assert status == 0, output
    assert counts["stopped"] == 0
    assert counts["stopped_level"] == 0
    assert counts["restarted"] in (240, 241)


def test_missing_code_fails():
    freqs = base()
    del freqs[17]
    status, counts, output = run(table(freqs))
    assert status != 0 and "code3" not in counts
    assert "no ring_freq for code 17" in output


@pytest.mark.parametrize("line", ["ring_freq 4 -5e7\n", "ring_freq 4 0\n", "ring_freq 4 fast\n",
                                  "ring_freq 32 5e7\n", "ring_freq 4\n"])
def test_garbled_or_non_positive_line_fails(line):
    status, counts, _ = run(table(base()) + line)
    assert status != 0 and "code3" not in counts


def test_no_file_fails():
    with tempfile.TemporaryDirectory() as folder:
        probe = os.path.join(folder, "probe.sv")
        binary = os.path.join(folder, "probe.vvp")
        with open(probe, "w") as handle:
            handle.write(PROBE)
        subprocess.run(["iverilog", "-g2012", "-s", "probe", "-o", binary, probe, RING], check=True)
        result = subprocess.run(["vvp", "-n", binary, f"+table={folder}/none.txt"], capture_output=True, text=True)
        assert result.returncode != 0 and "code3" not in result.stdout
