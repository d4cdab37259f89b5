// Production trim of the Hunil ring oscillator.
// A rising test_mode starts a successive-approximation search over the 5-bit tail-current code, MSB first,
// once en has been high for 20 reference cycles. Each trial counts VCO cycles in the VCO domain over a gate
// of exactly 40 reference cycles and clears its bit when the count is above 200 (50 MHz against a 10 MHz
// reference). The count of the last kept trial is the final code's, so only when no trial was kept (code 0)
// does a sixth window measure the final code. A window that the ring never started, or en falling once the
// windows have begun, ends the search with trim_error and code 16.

`timescale 1ns / 1ps

module hunil_trim (
    input  logic       ref_clk,
    input  logic       vco_clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       test_mode,
    input  logic [4:0] code_in,
    input  logic       code_load,
    output logic [4:0] trim,
    output logic       trim_done,
    output logic       trim_error,
    output logic [8:0] count
);

  localparam logic [4:0] ResetCode    = 5'b10000;
  localparam int         SettleCycles = 20;
  localparam int         WaitCycles   = 2;
  localparam int         GateCycles   = 40;
  localparam int         ReadCycles   = 2;
  localparam logic [8:0] TargetCount  = 9'd200;

  localparam logic [2:0] Idle   = 3'd0;
  localparam logic [2:0] Settle = 3'd1;
  localparam logic [2:0] Wait   = 3'd2;
  localparam logic [2:0] Gate   = 3'd3;
  localparam logic [2:0] Read   = 3'd4;
  localparam logic [2:0] Finish = 3'd5;

  // reset: asynchronous assert, synchronous release
  logic reset_meta, reset_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // test_mode and en synchronisers, test_mode edge
  logic test_meta, test_sync, test_last;
  logic en_meta, en_sync;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
      test_last <= 1'b0;
      en_meta   <= 1'b0;
      en_sync   <= 1'b0;
    end else begin
      test_meta <= test_mode;
      test_sync <= test_meta;
      test_last <= test_sync;
      en_meta   <= en;
      en_sync   <= en_meta;
    end
  end

  wire test_start = test_sync && !test_last;

  // window starts seen by the VCO domain, back in the reference domain
  logic start_toggle;
  logic start_meta, start_sync;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
    end else begin
      start_meta <= start_toggle;
      start_sync <= start_meta;
    end
  end

  // search sequencer, reference domain
  logic [2:0] state;
  logic [5:0] timer;
  logic [2:0] trial;
  logic       gate;
  logic       measured;
  logic       start_at_gate;
  logic [8:0] vco_count;

  wire [4:0] trial_bit = 5'b10000 >> trial;
  wire       decide = state == Read && timer == ReadCycles - 1;

  // The ring's own clock can neither clear nor update the count once the ring has stopped, so the count may
  // be a stale one. A window counts only if the VCO domain acknowledged its start.
  wire windows_begun = state == Wait || state == Gate || state == Read || state == Finish;
  wire ring_lost     = windows_begun && (!en_sync || (decide && start_sync == start_at_gate));

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= Idle;
      timer         <= '0;
      trial         <= '0;
      gate          <= 1'b0;
      trim          <= ResetCode;
      trim_done     <= 1'b0;
      trim_error    <= 1'b0;
      count         <= '0;
      measured      <= 1'b0;
      start_at_gate <= 1'b0;
    end else if (!test_sync) begin
      // outside test mode the code holds, or takes a stored one
      state <= Idle;
      gate  <= 1'b0;
      if (code_load)
        trim <= code_in;
    end else if (ring_lost) begin
      // search void: back to code 16 with an error
      state      <= Idle;
      gate       <= 1'b0;
      trim       <= ResetCode;
      count      <= '0;
      trim_error <= 1'b1;
    end else begin
      case (state)
        Idle: begin
          if (test_start) begin
            state      <= Settle;
            timer      <= '0;
            trial      <= '0;
            trim_done  <= 1'b0;
            trim_error <= 1'b0;
            trim       <= ResetCode;
            count      <= '0;
            measured   <= 1'b0;
          end
        end

        // wake-up: counts only cycles with en high, and starts again if en falls
        Settle: begin
          if (!en_sync) begin
            timer <= '0;
          end else if (timer == SettleCycles - 1) begin
            state <= Wait;
            timer <= '0;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        Wait: begin
          if (timer == WaitCycles - 1) begin
            state         <= Gate;
            timer         <= '0;
            gate          <= 1'b1;
            start_at_gate <= start_sync;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        Gate: begin
          if (timer == GateCycles - 1) begin
            state <= Read;
            timer <= '0;
            gate  <= 1'b0;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        Read: begin
          if (decide) begin
            timer <= '0;
            if (trial == 3'd5) begin
              count <= vco_count;
              state <= Finish;
            end else begin
              // keep the trial bit only while the ring is not fast; set the next one
              if (vco_count > TargetCount) begin
                trim <= (trim & ~trial_bit) | (trial_bit >> 1);
              end else begin
                trim     <= trim | (trial_bit >> 1);
                count    <= vco_count;
                measured <= 1'b1;
              end
              trial <= trial + 1'b1;
              if (trial == 3'd4 && (measured || vco_count <= TargetCount))
                state <= Finish;
              else
                state <= Wait;
            end
          end else begin
            timer <= timer + 1'b1;
          end
        end

        // One cycle before done: en falling just after the last gate closed is seen only here, and the ring
        // may have stopped before the VCO domain closed that window.
        Finish: begin
          trim_done <= 1'b1;
          state     <= Idle;
        end

        default: state <= Idle;
      endcase
    end
  end

  // gate synchroniser and counter, VCO domain
  logic gate_meta, gate_sync, gate_last;

  always_ff @(posedge vco_clk or negedge reset_n) begin
    if (!reset_n) begin
      gate_meta    <= 1'b0;
      gate_sync    <= 1'b0;
      gate_last    <= 1'b0;
      vco_count    <= '0;
      start_toggle <= 1'b0;
    end else begin
      gate_meta <= gate;
      gate_sync <= gate_meta;
      gate_last <= gate_sync;
      if (gate_sync && !gate_last) begin
        vco_count    <= 9'd1;
        start_toggle <= !start_toggle;
      end else if (gate_sync && vco_count != 9'h1ff) begin
        vco_count <= vco_count + 1'b1;
      end
    end
  end

endmodule
