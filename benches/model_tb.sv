// ============================================================================
// model_tb.sv: channel model under its own logic, current steps
// ============================================================================

`timescale 1ns / 1ps

// Written by benches/model.py into the run folder from the block simulations
`include "model_params.svh"

module model_tb;

  localparam int UNTRIMMED_CODE = 16;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        pd = 0.0;
  real        iref = 1.0e-6;
  real        vrst = 1.05;
  real        vth = 0.75;
  logic [4:0] count;
  logic       gap, blank, clr, cal, init;
  logic [4:0] trim, sample;
  logic       sample_strobe, frame_start, valid, cal_done, cal_fail, over_range;

  // ---------------------------------------------------------------------------
  // Logic and model
  // ---------------------------------------------------------------------------
  balpfm_logic channel_logic (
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

  // Untrimmed: the model sees code 16 and the photodiode throughout, while the
  // logic runs its search on counts that it cannot steer.
  logic       model_cal;
  logic [4:0] model_trim;
  assign model_cal  = `UNTRIMMED ? 1'b0 : cal;
  assign model_trim = `UNTRIMMED ? 5'(UNTRIMMED_CODE) : trim;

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
    .NOISE        (`NOISE),
    .SEED         (`SEED),
    .TEMP_K       (`TEMP_K),
    .V_COMP_NOISE (`V_COMP_NOISE)
  ) channel (
    .pd    (pd),
    .iref  (iref),
    .vrst  (vrst),
    .vth   (vth),
    .gap   (gap),
    .blank (blank),
    .clr   (clr),
    .cal   (model_cal),
    .init  (init),
    .trim  (model_trim),
    .count (count)
  );

  always #50 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Segments from segments.txt: current in nA and frames, one a line
  // ---------------------------------------------------------------------------
  integer plan, summary, stream, status, frames, index;
  real    current_na;
  string  name;

  task automatic next_frame();
    do @(posedge clk); while (!(sample_strobe && frame_start));
  endtask

  initial begin
    plan    = $fopen("segments.txt", "r");
    summary = $fopen("summary.txt", "w");
    if (plan == 0 || summary == 0) begin
      $display("model_tb: cannot open segments.txt or summary.txt");
      $fatal(1);
    end

    pd = 100.0e-9;
    repeat (4) @(posedge clk);
    rst_n = 1'b1;

    wait (cal_done);
    $fdisplay(summary, "trim_code %0d", trim);
    $fdisplay(summary, "cal_fail %0d", cal_fail);

    index = 0;
    while (!$feof(plan)) begin
      status = $fscanf(plan, "%f %d\n", current_na, frames);
      if (status != 2) break;

      // the new current starts a frame early, so the recorded frames see
      // it from their first sub-integration
      next_frame();
      pd = current_na * 1.0e-9;
      next_frame();
      name = $sformatf("segment_%0d.txt", index);
      stream = $fopen(name, "w");
      for (int n = 0; n < frames * 64; n++) begin
        if (n > 0)
          do @(posedge clk); while (!sample_strobe);
        $fdisplay(stream, "%0d %0d", sample, cal);
      end
      $fclose(stream);
      $fdisplay(summary, "segment %0d %f %s", index, current_na, name);
      index = index + 1;
    end

    $fclose(summary);
    $finish;
  end

endmodule
