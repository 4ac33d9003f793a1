// ============================================================================
// balpfm_logic.sv: sequencer and trim search of the channel
// ============================================================================

`timescale 1ns / 1ps

module balpfm_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] count,
  output logic       gap,
  output logic       blank,
  output logic       clr,
  output logic       cal,
  output logic       init,
  output logic [4:0] trim,
  output logic [4:0] sample,
  output logic       sample_strobe,
  output logic       frame_start,
  output logic       valid,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       over_range
);

  logic gap_next;
  logic init_end;

  balpfm_sequencer sequencer (
    .clk           (clk),
    .rst_n         (rst_n),
    .count         (count),
    .cal           (cal),
    .gap           (gap),
    .blank         (blank),
    .clr           (clr),
    .init          (init),
    .gap_next      (gap_next),
    .init_end      (init_end),
    .sample        (sample),
    .sample_strobe (sample_strobe),
    .frame_start   (frame_start),
    .valid         (valid),
    .over_range    (over_range)
  );

  balpfm_trim search (
    .clk           (clk),
    .rst_n         (rst_n),
    .init_end      (init_end),
    .gap_next      (gap_next),
    .sample_strobe (sample_strobe),
    .sample        (sample),
    .trim          (trim),
    .cal           (cal),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail)
  );

endmodule
