`timescale 1ns/1ps

module sar_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       ecg,
  input  logic       ready,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       reset,
  output logic       strobe,
  output logic       done
);

  localparam logic [4:0] IDLE_CODE = 5'b10000;

  logic       run_clk;
  logic [1:0] en_sync;
  logic [1:0] ready_sync;
  logic [1:0] ecg_sync;
  logic       ecg_range;
  logic       restart;
  logic       run_n;
  logic       clock_enable;
  logic       sar_clk;

  logic [4:0] phase;
  logic [2:0] position;
  logic [4:0] trial_mask;
  logic       settling;

  // root clock gate
  // en opens it directly, so that no clock runs in power-down. en is
  // asynchronous to clk, so the first pulse after it rises can be short, but
  // every flop that the pulse reaches has just left its reset and only the
  // first stage of each synchroniser has a 1 to take.
  sg13g2_lgcp_1 root_gate (
    .GCLK (run_clk),
    .CLK  (clk),
    .GATE (en)
  );

  // synchronisers
  // The first stages take en and run_n, which are high whenever those stages
  // are out of reset, in place of a constant 1. A constant would need the
  // kit's tie cell, whose internal node is held only by a diode-connected
  // transistor and stopped the chip's transient with a time step too small.
  always_ff @(posedge run_clk or negedge en)
    if (!en)
      en_sync <= 2'b00;
    else
      en_sync <= {en_sync[0], en};

  assign run_n = en & ready;

  always_ff @(posedge run_clk or negedge run_n)
    if (!run_n)
      ready_sync <= 2'b00;
    else
      ready_sync <= {ready_sync[0], run_n};

  // range select
  // ecg_range loads from the first stage until en_sync[1] rises, so that it
  // starts equal to ecg_sync[1] and the start of a calibration is no restart.
  // It then trails ecg_sync[1] by one edge, so restart is high for one cycle
  // after every change of ecg.
  always_ff @(posedge run_clk or negedge en)
    if (!en) begin
      ecg_sync  <= 2'b00;
      ecg_range <= 1'b0;
    end else begin
      ecg_sync  <= {ecg_sync[0], ecg};
      ecg_range <= en_sync[1] ? ecg_sync[1] : ecg_sync[0];
    end

  assign restart = ecg_sync[1] ^ ecg_range;

  // search clock gate
  // The gate also closes after done, and it alone holds the code from then on.
  // restart opens it again for the edge that clears the search.
  assign clock_enable = en_sync[1] & (~done | restart);

  sg13g2_lgcp_1 clock_gate (
    .GCLK (sar_clk),
    .CLK  (run_clk),
    .GATE (clock_enable)
  );

  // search
  // run_n is released asynchronously, but every flop below holds its reset
  // value until ready_sync[1] rises two edges later, so the release is safe.
  // position counts the settling edges down from 7 to 4 before it counts the
  // bits, and phase starts from 31, so no flop of its own marks the settling.
  // A bit runs through phases 0 to 23 in the ECG range. The 100 kHz range
  // skips from phase 2 to 21, so both ranges strobe in phase 22 and decide in
  // phase 23.
  // restart clears the search as run_n does, but the clearing edge counts as
  // the first settling edge, so the new search keeps the timing of one started
  // by en in the cycle of the ecg edge.
  assign trial_mask = 5'b00001 << position;
  assign settling   = position > 3'd4;

  always_ff @(posedge sar_clk or negedge run_n)
    if (!run_n) begin
      phase    <= 5'd31;
      position <= 3'd7;
      code     <= IDLE_CODE;
      reset    <= 1'b1;
      strobe   <= 1'b0;
      done     <= 1'b0;
    end else if (restart) begin
      phase    <= 5'd31;
      position <= 3'd6;
      code     <= IDLE_CODE;
      reset    <= 1'b1;
      strobe   <= 1'b0;
      done     <= 1'b0;
    end else if (settling) begin
      if (ready_sync[1])
        position <= position - 3'd1;
    end else begin
      case (phase)
        5'd2: begin
          reset <= 1'b0;
          phase <= ecg_range ? 5'd3 : 5'd21;
        end
        5'd22: begin
          strobe <= 1'b1;
          phase  <= phase + 5'd1;
        end
        5'd23: begin
          strobe <= 1'b0;
          phase  <= 5'd0;
          if (position == 3'd0) begin
            code  <= cmp ? code & ~trial_mask : code;
            reset <= 1'b1;
            done  <= 1'b1;
          end else begin
            code     <= (cmp ? code & ~trial_mask : code) | (trial_mask >> 1);
            reset    <= 1'b1;
            position <= position - 3'd1;
          end
        end
        default:
          phase <= phase + 5'd1;
      endcase
    end

endmodule
