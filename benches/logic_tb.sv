// ============================================================================
// logic_tb.sv: trim search, flags and read timing around the model
// ============================================================================

`timescale 1ns / 1ps

// ============================================================================
// One calibration of the logic around the model
// ============================================================================

module logic_case #(
  parameter integer INDEX   = 0,
  parameter real    IDEAL   = 15.5,      // code at which the count would be 533.3
  parameter real    LSB     = 6.03e-15,  // F, trim bit 0
  parameter integer OVER    = 0,         // run a frame at 400 nA after valid
  parameter integer NOISE   = 0,
  parameter integer SEED    = 1
) (
  input  logic   clk,
  input  logic   rst_n,
  output integer failures,
  output logic   done
);

  // --------------------------------------------------------------------------
  // Channel, placed by its ideal code under the charge formula
  // --------------------------------------------------------------------------
  localparam real    VRST        = 1.05;
  localparam real    VTH         = 0.75;
  localparam real    IREF        = 1.0e-6;
  localparam real    I_CAL       = 0.1 * IREF;
  localparam real    I_NORMAL    = 100.0e-9;
  localparam real    I_OVER      = 400.0e-9;
  localparam real    T_DELAY     = 11.0e-9;
  localparam real    T_FRAME     = 640.0e-6;
  localparam real    TARGET      = 533.333;
  localparam real    Q_TARGET    = I_CAL * T_FRAME / TARGET;
  localparam real    C_TARGET    = (Q_TARGET - I_CAL * T_DELAY) / (VRST - VTH);
  localparam real    C_BASE      = C_TARGET - IDEAL * LSB;
  localparam integer FRAME_READS = 64;
  localparam real    TIE_COUNTS  = 2.0;   // residue of one count at each end of a frame
  localparam logic [4:0] MID_CODE = 5'd16;

  // normal frames at the neighbour codes, two each, after any over-range run
  localparam integer PROBE_FIRST = OVER != 0 ? 5 : 3;
  localparam integer LAST_FRAME  = PROBE_FIRST + 3;

  real pd = I_NORMAL;
  real iref_value = IREF;
  real vrst_value = VRST;
  real vth_value  = VTH;

  logic       gap, blank, clr, cal, init;
  logic [4:0] trim, sample, count;
  logic       sample_strobe, frame_start, valid, cal_done, cal_fail, over_range;

  // A finished case stops its clock and currents, so that it costs no
  // simulation time while the others run.
  logic case_clk;
  assign case_clk = clk && !done;

  balpfm_logic dut (
    .clk           (case_clk),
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

  // After calibration the model runs at the neighbours of the final code,
  // switched at gap starts by the bench, while the logic keeps its own code.
  logic       probing = 1'b0;
  logic [4:0] probe_code = MID_CODE;
  logic [4:0] model_trim;
  assign model_trim = probing ? probe_code : trim;

  balpfm_model #(
    .C_BASE   (C_BASE),
    .C_BIT0   (LSB),
    .C_BIT1   (2.0 * LSB),
    .C_BIT2   (4.0 * LSB),
    .C_BIT3   (8.0 * LSB),
    .C_BIT4   (16.0 * LSB),
    .Q_SWITCH (0.0),
    .V_OFFSET (0.0),
    .T_DELAY  (T_DELAY),
    .NOISE    (NOISE),
    .SEED     (SEED),
    .V_COMP_NOISE (NOISE != 0 ? 0.5e-3 : 0.0)
  ) channel (
    .pd    (pd),
    .iref  (iref_value),
    .vrst  (vrst_value),
    .vth   (vth_value),
    .gap   (gap),
    .blank (blank),
    .clr   (clr),
    .cal   (cal),
    .init  (init),
    .trim  (model_trim),
    .count (count)
  );

  function automatic real abs_real(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  localparam logic IN_RANGE = (IDEAL >= -0.5) && (IDEAL <= 31.5);

  // --------------------------------------------------------------------------
  // Failures, each check counted once for the case
  // --------------------------------------------------------------------------
  logic [31:0] failed = '0;

  task automatic fail(input integer check, input string text);
    if (!failed[check]) begin
      failed[check] = 1'b1;
      failures      = failures + 1;
      $display("case %0d (ideal code %.1f, LSB %.2f fF) at %.3f us: %s",
               INDEX, IDEAL, LSB * 1.0e15, $realtime / 1000.0, text);
    end
  endtask

  // --------------------------------------------------------------------------
  // Bench state, sampled on the falling clock edge
  // --------------------------------------------------------------------------
  logic   gap_was = 1'b0, cal_was = 1'b0, valid_was = 1'b0;
  logic   cal_done_was = 1'b0, cal_fail_was = 1'b0, init_was = 1'b1;
  logic [4:0] trim_was = MID_CODE;
  logic   calibrating = 1'b1;       // init or cal high while the channel integrated
  logic   started = 1'b0;
  logic   clr_in_init = 1'b0;
  logic   frame_open = 1'b0;
  logic   over_expect = 1'b0;
  logic   over_seen = 1'b0;
  integer frame_reads = 0, frame_sum = 0, whole_frames = 0, normal_reads = 0;
  integer frame_total [1:LAST_FRAME];
  integer probe_count = 0;
  integer probe_codes [0:1];
  integer over_frames = 0;
  realtime released_at = 0.0, init_fell_at = 0.0;

  initial begin
    failures = 0;
    done     = 1'b0;
  end

  always @(posedge rst_n) released_at = $realtime;

  always @(negedge clk) if (rst_n && !done) begin

    // init first, holding one whole sub-integration and a clear
    if (!started) begin
      started = 1'b1;
      if (init !== 1'b1) fail(0, "init low after reset");
    end
    if (init && clr) clr_in_init = 1'b1;
    if (init && cal) fail(2, "cal high during init");
    if (init_was && !init) begin
      init_fell_at = $realtime;
      if (!clr_in_init) fail(1, "no clear pulse during init");
      if ($realtime - released_at < 10000.0) fail(0, "init shorter than one sub-integration");
    end

    // trim and cal fall only as a gap begins
    if (trim !== trim_was && !(gap && !gap_was))
      fail(3, $sformatf("trim moved from %0d to %0d away from a gap start", trim_was, trim));
    if (cal_was && !cal && !(gap && !gap_was)) fail(4, "cal fell away from a gap start");
    if (!cal_was && cal && cal_done) fail(17, "cal rose after calibration");
    if (cal_done_was && !cal_done) fail(17, "cal_done fell");
    if (cal_done && cal) fail(17, "cal and cal_done both high");
    if (cal_fail && !cal_done) fail(5, "cal_fail before cal_done");
    if (cal_done_was && cal_fail !== cal_fail_was) fail(5, "cal_fail changed after calibration");
    if (frame_start && !sample_strobe) fail(12, "frame_start without a read");

    // mode of the integration that the next read closes
    if (!gap) calibrating = init || cal;

    // --------------------------------------------------------------------------
    // Reads: frames, valid and over-range as the bench sees them
    // --------------------------------------------------------------------------
    if (sample_strobe) begin
      if (sample !== count) fail(15, $sformatf("read %0d while the counter held %0d", sample, count));

      if (!calibrating) begin
        normal_reads = normal_reads + 1;
        if (frame_start) begin
          if (frame_open && frame_reads != FRAME_READS)
            fail(12, $sformatf("normal frame of %0d reads", frame_reads));
          frame_open  = 1'b1;
          frame_reads = 0;
          frame_sum   = 0;
          over_expect = 1'b0;
        end
        if (sample == 5'd31) over_expect = 1'b1;
        if (frame_open) begin
          frame_reads = frame_reads + 1;
          frame_sum   = frame_sum + sample;
          if (frame_reads == FRAME_READS) begin
            whole_frames = whole_frames + 1;
            if (whole_frames <= LAST_FRAME) frame_total[whole_frames] = frame_sum;
          end
        end
      end else begin
        frame_open   = 1'b0;
        whole_frames = 0;
        over_expect  = 1'b0;
      end

      if (valid !== (whole_frames >= 2))
        fail(10, $sformatf("valid %b after %0d whole normal frames", valid, whole_frames));
      if (over_range !== over_expect)
        fail(13, $sformatf("over_range %b on a read of %0d", over_range, sample));
      if (over_range === 1'b1) over_seen = 1'b1;
    end else if (valid !== valid_was) begin
      fail(11, "valid changed away from a read");
    end

    // --------------------------------------------------------------------------
    // Over-range: 400 nA for one frame after valid, then 100 nA again
    // --------------------------------------------------------------------------
    if (OVER != 0 && sample_strobe && frame_start && !calibrating && whole_frames >= 2) begin
      over_frames = over_frames + 1;
      if (over_frames == 1) pd = I_OVER;
      if (over_frames == 2) pd = I_NORMAL;
    end

    // --------------------------------------------------------------------------
    // Neighbour codes into the model, each for two whole normal frames
    // --------------------------------------------------------------------------
    // The code is switched as the gap holding the last read of a frame
    // begins, so that every sub-integration of the next frame runs at it.
    if (gap && !gap_was && cal_done && !calibrating && frame_open &&
        frame_reads == FRAME_READS - 1)
      begin : probe_switch
        integer next_frame, slot;
        if (probe_count == 0) begin
          if (trim > 5'd0)  begin probe_codes[probe_count] = trim - 1; probe_count = probe_count + 1; end
          if (trim < 5'd31) begin probe_codes[probe_count] = trim + 1; probe_count = probe_count + 1; end
        end
        next_frame = whole_frames + 2;
        slot       = (next_frame - PROBE_FIRST) / 2;
        probing    = next_frame >= PROBE_FIRST && slot < probe_count;
        if (probing) probe_code = probe_codes[slot];
      end

    if (valid && whole_frames >= PROBE_FIRST + 2 * probe_count - 1 && probe_count > 0) begin
      finish_case();
      done       = 1'b1;
      pd         = 0.0;
      iref_value = 0.0;
    end

    gap_was      = gap;
    cal_was      = cal;
    valid_was    = valid;
    cal_done_was = cal_done;
    cal_fail_was = cal_fail;
    init_was     = init;
    trim_was     = trim;
  end

  // --------------------------------------------------------------------------
  // Result of the search against the counts of the model
  // --------------------------------------------------------------------------
  function automatic real probe_mean(input integer slot);
    return (frame_total[PROBE_FIRST + 2 * slot] + frame_total[PROBE_FIRST + 2 * slot + 1]) / 2.0;
  endfunction

  task automatic finish_case();
    integer nearest, slot;
    real    counts_below, counts_at, counts_above, step, error, best_error;
    logic   has_below, has_above, code_ok, beyond_end;
    string  below_text, above_text;

    has_below    = trim > 5'd0;
    has_above    = trim < 5'd31;
    slot         = 0;
    counts_below = 0.0;
    counts_above = 0.0;
    if (has_below) begin
      counts_below = probe_mean(slot);
      slot         = slot + 1;
    end
    if (has_above) counts_above = probe_mean(slot);
    counts_at = (frame_total[1] + frame_total[2]) / 2.0;
    error     = counts_at - TARGET;

    nearest    = trim;
    best_error = abs_real(error);
    if (has_below && abs_real(counts_below - TARGET) < best_error) begin
      nearest    = trim - 1;
      best_error = abs_real(counts_below - TARGET);
    end
    if (has_above && abs_real(counts_above - TARGET) < best_error) begin
      nearest    = trim + 1;
      best_error = abs_real(counts_above - TARGET);
    end

    // A neighbour whose count is as close as a frame can resolve is a tie.
    code_ok = (nearest == trim) || (abs_real(error) - best_error < TIE_COUNTS);

    // The step is taken on the side of the target. A good part whose target
    // lies beyond an end code is held to cal_fail and the nearest code only,
    // because its reading error there is set by the part, not by the search.
    beyond_end = (error < 0.0 && !has_below) || (error > 0.0 && !has_above);
    if (has_below && (error < 0.0 || !has_above)) step = counts_below - counts_at;
    else                                          step = counts_at - counts_above;

    below_text = "-";
    above_text = "-";
    if (has_below) below_text = $sformatf("%.1f", counts_below);
    if (has_above) above_text = $sformatf("%.1f", counts_above);
    $display("case %0d: ideal code %.1f, LSB %.2f fF, trim %0d (nearest by count %0d), cal_fail %b, counts a frame %s %.1f %s",
             INDEX, IDEAL, LSB * 1.0e15, trim, nearest, cal_fail, below_text, counts_at, above_text);
    $fflush;

    if (!code_ok) fail(7, $sformatf("trim %0d where the model counts nearest to %.1f at %0d", trim, TARGET, nearest));
    if (cal_fail !== !IN_RANGE)
      fail(8, $sformatf("cal_fail %b for an ideal code of %.1f", cal_fail, IDEAL));
    if (IN_RANGE && !beyond_end && abs_real(error) > step / 2.0 + 1.0)
      fail(9, $sformatf("normal frames average %.1f counts, off by more than half an LSB (%.1f) and one count",
                        counts_at, step / 2.0));
    if (OVER != 0 && !over_seen) fail(14, "400 nA never reported as over-range");
    if (init_fell_at == 0.0) fail(0, "init never fell");
  endtask

endmodule

// ============================================================================
// Read and clear against count edges placed in the gap
// ============================================================================

module read_case (
  input  logic   clk,
  input  logic   rst_n,
  output integer failures,
  output logic   done
);

  localparam integer RUNS = 3;

  logic       gap, blank, clr, cal, init;
  logic [4:0] trim, sample;
  logic       sample_strobe, frame_start, valid, cal_done, cal_fail, over_range;
  logic [4:0] count = 5'd31;
  logic       pulse = 1'b0;

  balpfm_logic dut (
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

  // saturating counter of pulses, cleared while clr is high
  always @(posedge pulse) if (!clr && count != 5'd31) count = count + 5'd1;
  always @(posedge clr) count = 5'd0;

  logic [31:0] failed = '0;

  task automatic fail(input integer check, input string text);
    if (!failed[check]) begin
      failed[check] = 1'b1;
      failures      = failures + 1;
      $display("read timing at %.3f us: %s", $realtime / 1000.0, text);
    end
  endtask

  task automatic count_pulse();
    pulse = 1'b1;
    #20;
    pulse = 1'b0;
  endtask

  // --------------------------------------------------------------------------
  // Edges of one gap against its rising edge
  // --------------------------------------------------------------------------
  realtime gap_rose = 0.0, last_gap = 0.0;
  logic    timing = 1'b0;

  always @(posedge gap) begin
    if (last_gap != 0.0 && $realtime - last_gap != 10000.0)
      fail(0, $sformatf("gap period %.0f ns", $realtime - last_gap));
    last_gap = $realtime;
    gap_rose = $realtime;
    timing   = 1'b1;
  end
  always @(negedge gap)           if (timing && $realtime - gap_rose != 1000.0) fail(1, "gap not 1000 ns long");
  always @(posedge blank)         if (timing && $realtime - gap_rose != 200.0)  fail(2, "blank not rising at 200 ns");
  always @(negedge blank)         if (timing && $realtime - gap_rose != 1000.0) fail(2, "blank not falling at 1000 ns");
  always @(posedge sample_strobe) if (timing && $realtime - gap_rose != 500.0)  fail(3, "read not at 500 ns");
  always @(negedge sample_strobe) if (timing && $realtime - gap_rose != 600.0)  fail(3, "read strobe longer than one clock");
  always @(posedge clr)           if (timing && $realtime - gap_rose != 600.0)  fail(4, "clr not rising at 600 ns");
  always @(negedge clr)           if (timing && $realtime - gap_rose != 700.0)  fail(4, "clr not falling at 700 ns");

  // last read, taken as the strobe ends
  integer read_value = -1;
  logic   read_init  = 1'b0;
  always @(negedge sample_strobe) if (timing) begin
    read_value = sample;
    read_init  = init;
  end

  // --------------------------------------------------------------------------
  // Three pulses while integrating, then one edge in the gap
  // --------------------------------------------------------------------------
  realtime edge_ns [0:3] = '{150.0, 450.0, 550.0, 650.0};
  integer  expect_read [0:3] = '{4, 4, 3, 3};

  initial begin
    failures = 0;
    done     = 1'b0;
    @(posedge rst_n);

    // the power-up count is read under init and never flagged
    @(negedge gap);
    if (!read_init || read_value != 31) fail(5, $sformatf("init read of %0d, init %b", read_value, read_init));
    if (over_range) fail(5, "power-up count flagged as over-range");

    for (int run = 0; run < RUNS; run++)
      for (int edge_index = 0; edge_index < 4; edge_index++) begin
        #2000 count_pulse();
        #2000 count_pulse();
        #2000 count_pulse();
        @(posedge gap);
        #(edge_ns[edge_index]) count_pulse();
        @(negedge gap);
        if (read_value != expect_read[edge_index])
          fail(6 + edge_index, $sformatf("edge at %.0f ns into the gap: read %0d, expected %0d",
                                         edge_ns[edge_index], read_value, expect_read[edge_index]));
        if (count != 5'd0)
          fail(10 + edge_index, $sformatf("edge at %.0f ns into the gap left %0d after the clear",
                                          edge_ns[edge_index], count));
      end
    done = 1'b1;
  end

endmodule

// ============================================================================
// Cases
// ============================================================================

module logic_tb;

  localparam integer CASES = 39;
  localparam realtime LIMIT_NS = 12.0e6;

  // ideal code, LSB in fF, over-range run, noise
  function automatic real case_ideal(input integer i);
    case (i)
      // interior codes at +0.1, +0.5 and +0.9 LSB, three LSB sizes
      0: return 1.1;   1: return 1.5;   2: return 1.9;
      3: return 12.1;  4: return 12.5;  5: return 12.9;
      6: return 23.1;  7: return 23.5;  8: return 23.9;
      9: return 5.1;   10: return 5.5;  11: return 5.9;
      12: return 15.1; 13: return 15.5; 14: return 15.9;
      15: return 27.1; 16: return 27.5; 17: return 27.9;
      18: return 8.1;  19: return 8.5;  20: return 8.9;
      21: return 19.1; 22: return 19.5; 23: return 19.9;
      24: return 29.1; 25: return 29.5; 26: return 29.9;
      // a good part at each end
      27: return -0.4; 28: return -0.3; 29: return 0.1;
      30: return 31.4; 31: return 31.3; 32: return 30.9;
      // beyond each end
      33: return -1.5; 34: return 32.5; 35: return -2.5; 36: return 34.0;
      // noise on
      37: return 10.1; 38: return 20.9;
      default: return 15.5;
    endcase
  endfunction

  function automatic real case_lsb(input integer i);
    if (i < 9)   return 5.35e-15;
    if (i < 18)  return 6.03e-15;
    if (i < 27)  return 6.78e-15;
    case (i)
      27, 30, 33, 34: return 5.35e-15;
      28, 31, 37:     return 6.03e-15;
      default:        return 6.78e-15;
    endcase
  endfunction

  function automatic integer case_over(input integer i);
    return (i == 13 || i == 38) ? 1 : 0;
  endfunction

  function automatic integer case_noise(input integer i);
    return (i >= 37) ? 1 : 0;
  endfunction

  logic clk = 1'b0;
  logic rst_n;

  always #50 clk = ~clk;

  // reset released between clock edges
  initial begin
    rst_n = 1'b0;
    #1020 rst_n = 1'b1;
  end

  integer case_failures [0:CASES];
  logic   case_done     [0:CASES];

  for (genvar i = 0; i < CASES; i++) begin : cases
    localparam real    IDEAL = case_ideal(i);
    localparam real    LSB   = case_lsb(i);
    localparam integer OVER  = case_over(i);
    localparam integer NOISE = case_noise(i);

    logic_case #(
      .INDEX (i),
      .IDEAL (IDEAL),
      .LSB   (LSB),
      .OVER  (OVER),
      .NOISE (NOISE),
      .SEED  (101 + i)
    ) run (
      .clk      (clk),
      .rst_n    (rst_n),
      .failures (case_failures[i]),
      .done     (case_done[i])
    );
  end

  read_case timing (
    .clk      (clk),
    .rst_n    (rst_n),
    .failures (case_failures[CASES]),
    .done     (case_done[CASES])
  );

  // --------------------------------------------------------------------------
  // Wait for every case, then the figure
  // --------------------------------------------------------------------------
  function automatic logic all_done();
    for (int i = 0; i <= CASES; i++)
      if (case_done[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  integer total;

  initial begin
    total = 0;
    #1;
    while (!all_done() && $realtime < LIMIT_NS) #10000;
    for (int i = 0; i <= CASES; i++) begin
      if (case_done[i] !== 1'b1) begin
        $display("case %0d did not finish by %.0f us", i, LIMIT_NS / 1000.0);
        total = total + 1;
      end
      total = total + case_failures[i];
    end
    $display("failures = %0d", total);
    $finish;
  end

endmodule
