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

  // sequence of the bench after calibration
  logic       own_sequence = 1'b0;
  logic       own_gap = 1'b0, own_blank = 1'b0, own_clr = 1'b0;
  logic       model_gap, model_blank, model_clr;
  logic [4:0] own_sample;
  logic       own_strobe = 1'b0, own_frame_start = 1'b0, own_over = 1'b0;
  integer     own_index = 0;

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
  assign model_cal   = `UNTRIMMED ? 1'b0 : cal;
  assign model_trim  = `UNTRIMMED ? 5'(UNTRIMMED_CODE) : trim;
  assign model_gap   = own_sequence ? own_gap : gap;
  assign model_blank = own_sequence ? own_blank : blank;
  assign model_clr   = own_sequence ? own_clr : clr;

  balpfm_model #(
    .C_BASE       (`C_BASE),
    .C_BIT0       (`C_BIT0),
    .C_BIT1       (`C_BIT1),
    .C_BIT2       (`C_BIT2),
    .C_BIT3       (`C_BIT3),
    .C_BIT4       (`C_BIT4),
    .Q_SWITCH     (`Q_SWITCH),
    .Q_SWITCH_CAL (`Q_SWITCH_CAL),
    .T_DELAY      (`T_DELAY),
    .T_HOLD       (`T_HOLD),
    .VT_DI        (`VT_DI),
    .VT_DI1       (`VT_DI1),
    .VT_DI2       (`VT_DI2),
    .VT_DI3       (`VT_DI3),
    .VT_RDI       (`VT_RDI),
    .VT_RDI1      (`VT_RDI1),
    .VT_RDI2      (`VT_RDI2),
    .VT_RDI3      (`VT_RDI3),
    .C_PC         (`C_PC),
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
    .gap   (model_gap),
    .blank (model_blank),
    .clr   (model_clr),
    .cal   (model_cal),
    .init  (init),
    .trim  (model_trim),
    .count (count)
  );

  always #50 if (!own_sequence) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Sequence after calibration
  // ---------------------------------------------------------------------------
  // Once calibrated, the bench stops the logic's clock and drives gap, blank,
  // clr and the read itself with the logic's timing (blank at 200 ns, read at
  // 500 ns, clr from 600 to 700 ns, gap and blank low at 1000 ns), because
  // the 10 MHz clock would otherwise take most of the sweep's time. The
  // logic bench checks that timing on the logic itself.
  task automatic take_over();
    do @(posedge clk); while (!(sample_strobe && frame_start && cal_done));

    // 600 ns into the gap whose read began this frame
    own_gap         = 1'b1;
    own_blank       = 1'b1;
    own_clr         = 1'b1;
    own_sequence    = 1'b1;
    own_index       = 1;
    own_over        = sample == 5'd31;
    #100 own_clr    = 1'b0;
    #300 own_gap    = 1'b0;
    own_blank       = 1'b0;
    forever begin
      #9000 own_gap   = 1'b1;
      #200  own_blank = 1'b1;
      #300;
      own_sample      = count;
      own_frame_start = own_index == 0;
      own_over        = (own_index == 0 ? 1'b0 : own_over) || count == 5'd31;
      own_index       = (own_index + 1) % 64;
      own_strobe      = 1'b1;
      #100  own_clr   = 1'b1;
      own_strobe      = 1'b0;
      #100  own_clr   = 1'b0;
      #300  own_gap   = 1'b0;
      own_blank       = 1'b0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Segments from segments.txt: current in nA, frames and the noise sources
  // on (shot 1, reset kT/C 2, comparator 4), one a line
  // ---------------------------------------------------------------------------
  integer plan, summary, stream, status, frames, index, mask;
  real    current_na;
  string  name;

  task automatic next_frame();
    do @(posedge own_strobe); while (!own_frame_start);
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
    fork
      take_over();
    join_none
    wait (own_sequence);

    index = 0;
    while (!$feof(plan)) begin
      status = $fscanf(plan, "%f %d %d\n", current_na, frames, mask);
      if (status != 3) break;

      // the new current starts a frame early, so the recorded frames see
      // it from their first sub-integration
      next_frame();
      pd = current_na * 1.0e-9;
      channel.noise_mask = mask;
      next_frame();
      name = $sformatf("segment_%0d.txt", index);
      stream = $fopen(name, "w");
      for (int n = 0; n < frames * 64; n++) begin
        if (n > 0) @(posedge own_strobe);
        $fdisplay(stream, "%0d 0 %0d", own_sample, own_over);
      end
      $fclose(stream);
      $fdisplay(summary, "segment %0d %f %s", index, current_na, name);
      index = index + 1;
    end

    $fclose(summary);
    $finish;
  end

endmodule
