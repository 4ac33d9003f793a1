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

  task automatic check_outputs(input string point);
    integer here;
    here = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) here = here + 1;
    checks = checks + 1;
    if (here != 0)
      $display("%s: %0d unknown output bits (%b)", point, here, outputs);
    unknown = unknown + here;
  endtask

  // --------------------------------------------------------------------------
  // Counter input: unknown during reset, random once the channel runs
  // --------------------------------------------------------------------------
  integer seed = SEED;
  logic   random_count = 1'b0;

  always @(posedge clk) if (random_count) count <= $random(seed);

  task automatic run_after_release(input string name);
    #150     check_outputs({name, ", one clock after release"});
    #10500   check_outputs({name, ", after the init read"});
    #10000   check_outputs({name, ", after the first calibration read"});
    #700000  check_outputs({name, ", after the settling frame"});
    #4000000 check_outputs({name, ", after calibration"});
    #1500000 check_outputs({name, ", two frames after calibration"});
  endtask

  initial begin
    // all inputs unknown, reset low from time zero
    count = 5'bx;
    rst_n = 1'b0;
    #1  check_outputs("first reset, 1 ns in");
    #1019 check_outputs("first reset, before release");
    random_count = 1'b1;
    #3  rst_n = 1'b1;
    run_after_release("first reset");

    // reset again in mid-run, the counter unknown and then random
    #3337 rst_n = 1'b0;
    random_count = 1'b0;
    count = 5'bx;
    #1  check_outputs("second reset, 1 ns in");
    #2000 check_outputs("second reset, before release");
    random_count = 1'b1;
    #17 rst_n = 1'b1;
    run_after_release("second reset");

    if (checks != 16) $display("only %0d of 16 checks ran", checks);
    $display("unknown_outputs = %0d", checks == 16 ? unknown : unknown + 1);
    $finish;
  end

endmodule
