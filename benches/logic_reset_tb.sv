// ============================================================================
// logic_reset_tb.sv: unknown outputs of the logic after reset
// ============================================================================

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam integer SEED = 7;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [4:0] count;

  logic       gap, blank, clr, cal, init;
  logic [4:0] trim, sample;
  logic       sample_strobe, frame_start, valid, cal_done, cal_fail, over_range;

  always #50 clk = ~clk;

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

  // --------------------------------------------------------------------------
  // Count the output bits that are X or Z
  // --------------------------------------------------------------------------
  logic [20:0] outputs;
  assign outputs = {gap, blank, clr, cal, init, trim, sample, sample_strobe,
                    frame_start, valid, cal_done, cal_fail, over_range};

  integer unknown = 0;
  integer checks  = 0;
  integer edges   = 0;
  integer shown   = 0;

  task automatic check_outputs(input string point);
    integer here;
    here = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) here = here + 1;
    checks = checks + 1;
    if (here != 0 && shown < 20) begin
      $display("%0t ns, %s: %0d unknown output bits (%b)", $time, point, here, outputs);
      shown = shown + 1;
    end
    unknown = unknown + here;
  endtask

  // --------------------------------------------------------------------------
  // Every output 1 ns after every clock edge and every change of rst_n,
  // from time zero to the end, reset or not
  // --------------------------------------------------------------------------
  logic running = 1'b1;

  always @(clk) if (running) begin
    edges = edges + 1;
    #1 check_outputs(rst_n ? "clock edge" : "clock edge in reset");
  end

  always @(rst_n) if (running) begin
    edges = edges + 1;
    #1 check_outputs("rst_n change");
  end

  // --------------------------------------------------------------------------
  // Counter input: unknown during reset, random once the channel runs
  // --------------------------------------------------------------------------
  integer seed = SEED;
  logic   random_count = 1'b0;

  always @(posedge clk) if (random_count) count <= $random(seed);

  // init, calibration and two normal frames after a release
  localparam integer RUN_NS = 6_220_650;

  initial begin
    // all inputs unknown, reset low from time zero
    count = 5'bx;
    rst_n = 1'b0;
    #1020 random_count = 1'b1;
    #3  rst_n = 1'b1;
    #RUN_NS;

    // reset again in mid-run, the counter unknown and then random
    #3337 rst_n = 1'b0;
    random_count = 1'b0;
    count = 5'bx;
    #2001 random_count = 1'b1;
    #17 rst_n = 1'b1;
    #RUN_NS;

    #2 running = 1'b0;
    if (checks != edges || checks < 2 * RUN_NS / 50)
      $display("only %0d checks for %0d edges", checks, edges);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", (checks == edges && checks >= 2 * RUN_NS / 50) ? unknown : unknown + 1);
    $finish;
  end

endmodule
