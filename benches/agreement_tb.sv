// ============================================================================
// agreement_tb.sv: model under the sequence of agreement_core.sp
// ============================================================================

`timescale 1ns / 1ps

// Written by benches/agreement.py into the run folder
`include "model_params.svh"

module agreement_tb;

  localparam real STOP_NS = 100000.0;

  real        pd = `IPH;
  logic       gap = 1'b0;
  logic       blank = 1'b0;
  logic       clr = 1'b0;
  logic       init = 1'b1;
  logic [4:0] count;
  integer     resets;

  balpfm_model #(
    .C_BASE       (`C_BASE),
    .C_BIT0       (`C_BIT0),
    .C_BIT1       (`C_BIT1),
    .C_BIT2       (`C_BIT2),
    .C_BIT3       (`C_BIT3),
    .C_BIT4       (`C_BIT4),
    .Q_SWITCH     (`Q_SWITCH),
    .T_DELAY      (`T_DELAY),
    .T_HOLD       (`T_HOLD),
    .VT_DI        (`VT_DI),
    .VT_DI1       (`VT_DI1),
    .VT_DI2       (`VT_DI2),
    .VT_DI3       (`VT_DI3),
    .MIRROR_RATIO (`MIRROR_RATIO),
    .NOISE        (0),
    .SEED         (`SEED),
    .TEMP_K       (`TEMP_K),
    .V_COMP_NOISE (`V_COMP_NOISE)
  ) channel (
    .pd    (pd),
    .iref  (1.0e-6),
    .vrst  (1.05),
    .vth   (0.75),
    .gap   (gap),
    .blank (blank),
    .clr   (clr),
    .cal   (1'b0),
    .init  (init),
    .trim  (5'd16),
    .count (count)
  );

  // ---------------------------------------------------------------------------
  // The bench's pulse sources cross mid-supply half a nanosecond into each edge
  // ---------------------------------------------------------------------------
  initial begin
    #500.5 init = 1'b0;
  end

  initial begin
    #9000.5;
    forever begin
      gap = 1'b1;
      #200.0  blank = 1'b1;
      #400.0  clr = 1'b1;
      #100.0  clr = 1'b0;
      #300.0  gap = 1'b0;
      blank = 1'b0;
      #9000.0;
    end
  end

  // ---------------------------------------------------------------------------
  // Reset times, one a line in ns
  // ---------------------------------------------------------------------------
  initial begin
    resets = $fopen("model_resets.txt", "w");
    #(STOP_NS);
    $fclose(resets);
    $finish;
  end

  always @(posedge channel.pulse)
    $fdisplay(resets, "%.4f", $realtime);

endmodule
