// Trim logic as the analog benches see it: the count stays inside, so its
// toggling at every VCO edge makes no events in the analog simulator.
`timescale 1ns / 1ps

module hunil_trim_cosim (
    input  logic       ref_clk,
    input  logic       vco_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       test_mode,
    input  logic [4:0] code_in,
    input  logic       code_load,
    output logic [4:0] trim,
    output logic       trim_done,
    output logic       trim_error
);

  logic [8:0] count;

  hunil_trim logic_core (.*);

endmodule
