// ============================================================================
// calibrate_top.sv: logic with its own clock for the calibration deck
// ============================================================================

`timescale 1ns/1ps

module calibrate_top (
  input  logic [4:0]  count,
  output logic [11:0] drive
);

  // ==========================================================================
  // Clock, reset and logic
  // ==========================================================================

  // clock and reset stay inside the co-simulation
  logic clk   = 1'b0;
  logic rst_n = 1'b1;

  always #50 clk = ~clk;

  // The reset falls after every process has started, so that the logic's
  // asynchronous reset sees the edge at time 0.
  initial begin
    #0   rst_n = 1'b0;
    #200 rst_n = 1'b1;
  end

  logic       gap, blank, clr, cal, init;
  logic [4:0] trim, sample;
  logic       sample_strobe, frame_start, valid, cal_done, cal_fail, over_range;

  balpfm_logic logic_top (
    .clk           (clk),
    .rst_n         (rst_n),
    .count         (count),
    .gap           (gap),
    .blank         (blank),
    .clr           (clr),
    .cal           (cal),
    .init          (init),
    .trim          (trim),
    .sample        (sample),
    .sample_strobe (sample_strobe),
    .frame_start   (frame_start),
    .valid         (valid),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .over_range    (over_range)
  );

  assign drive = {cal_fail, cal_done, trim, init, cal, clr, blank, gap};

  // ==========================================================================
  // Record of the search: code and count of every stage
  // ==========================================================================

  // A stage ends when the search sees its last read, at the gap that starts
  // the next one; the first read of a stage ran at the old code and is not
  // in its total.
  integer log_file;
  integer stage      = 0;
  integer cal_reads  = 0;
  integer cal_counts = 0;
  logic   reported   = 1'b0;

  initial begin
    log_file = $fopen("calibrate_trials.txt", "w");
    $fdisplay(log_file, "# stage code counts reads end_us");
  end

  always @(posedge clk) begin
    if (sample_strobe && logic_top.sequencer.cal_integrated) begin
      cal_reads  = cal_reads + 1;
      cal_counts = cal_counts + sample;
    end

    if (cal && logic_top.search.gap_next && logic_top.search.frame_done) begin
      $fdisplay(log_file, "%0d %0d %0d %0d %.3f", stage, trim, logic_top.search.total,
                logic_top.search.reads - 1, $realtime / 1000.0);
      $fflush(log_file);
      $display("stage%0d_code = %0d", stage, trim);
      $display("stage%0d_counts = %0d", stage, logic_top.search.total);
      stage = stage + 1;
    end

    // reported at the read after cal falls, which closes the last
    // sub-integration that ran with cal
    if (cal_done && sample_strobe && !reported) begin
      reported = 1'b1;
      $fdisplay(log_file, "# final code %0d, cal_fail %0d", trim, cal_fail);
      $fflush(log_file);
      $display("logic_final_code = %0d", trim);
      $display("logic_cal_fail = %0d", cal_fail);
      $display("logic_cal_reads = %0d", cal_reads);
      $display("logic_cal_counts = %0d", cal_counts);
    end
  end

endmodule
