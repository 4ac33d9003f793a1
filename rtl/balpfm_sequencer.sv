// ============================================================================
// balpfm_sequencer.sv: gap, read, clear and frame timing
// ============================================================================

`timescale 1ns / 1ps

module balpfm_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] count,
  input  logic       cal,
  output logic       gap,
  output logic       blank,
  output logic       clr,
  output logic       init,
  output logic       gap_next,
  output logic       init_end,
  output logic [4:0] sample,
  output logic       sample_strobe,
  output logic       frame_start,
  output logic       valid,
  output logic       over_range
);

  // --------------------------------------------------------------------------
  // Phases of a sub-integration, in clock cycles
  // --------------------------------------------------------------------------
  localparam logic [6:0] LAST_CYCLE  = 7'd99;
  localparam logic [6:0] GAP_CYCLE   = 7'd90;
  localparam logic [6:0] BLANK_CYCLE = 7'd92;
  localparam logic [6:0] READ_CYCLE  = 7'd95;
  localparam logic [6:0] CLEAR_CYCLE = 7'd96;
  localparam logic [5:0] LAST_READ   = 6'd63;
  localparam logic [4:0] FULL        = 5'd31;

  logic [6:0] cycle;
  logic [6:0] cycle_next;
  logic       read_next;
  logic [5:0] read_index;
  logic       cal_integrated;
  logic       init_read;
  logic       normal_read;
  logic [1:0] normal_frames;

  assign cycle_next = (cycle == LAST_CYCLE) ? 7'd0 : cycle + 7'd1;
  assign gap_next   = (cycle_next == GAP_CYCLE);
  assign read_next  = (cycle_next == READ_CYCLE);
  assign init_end   = init && init_read && (cycle == LAST_CYCLE);

  // A read closes a normal sub-integration when neither init nor cal was
  // high while it integrated.
  assign normal_read = !init && !cal_integrated;

  // --------------------------------------------------------------------------
  // Cycle counter and gap outputs
  // --------------------------------------------------------------------------
  // The counter leaves reset in the last cycle, so that the first
  // sub-integration under init is a whole one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= LAST_CYCLE;
      gap   <= 1'b0;
      blank <= 1'b0;
      clr   <= 1'b0;
    end else begin
      cycle <= cycle_next;
      gap   <= (cycle_next >= GAP_CYCLE);
      blank <= (cycle_next >= BLANK_CYCLE);
      clr   <= (cycle_next == CLEAR_CYCLE);
    end
  end

  // --------------------------------------------------------------------------
  // Init: the first sub-integration, whose read of the power-up count is
  // discarded
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      init      <= 1'b1;
      init_read <= 1'b0;
    end else begin
      if (init && read_next) init_read <= 1'b1;
      if (init_end)          init      <= 1'b0;
    end
  end

  // cal as it stood while the channel integrated; cal changes with the gap
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)        cal_integrated <= 1'b0;
    else if (gap_next) cal_integrated <= cal;
  end

  // --------------------------------------------------------------------------
  // Read, frame position, over-range and valid flag
  // --------------------------------------------------------------------------
  // The first normal read starts a frame, so that the frames after
  // calibration are whole.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sample        <= 5'd0;
      sample_strobe <= 1'b0;
      frame_start   <= 1'b0;
      read_index    <= 6'd0;
      over_range    <= 1'b0;
      normal_frames <= 2'd0;
      valid         <= 1'b0;
    end else begin
      sample_strobe <= read_next;
      frame_start   <= read_next && !init && (read_index == 6'd0);

      if (read_next) begin
        sample <= count;

        if (init || (cal_integrated && !cal)) read_index <= 6'd0;
        else                                  read_index <= read_index + 6'd1;

        if (!normal_read)
          over_range <= 1'b0;
        else if (read_index == 6'd0)
          over_range <= (count == FULL);
        else if (count == FULL)
          over_range <= 1'b1;

        if (!normal_read) begin
          normal_frames <= 2'd0;
          valid         <= 1'b0;
        end else if (read_index == LAST_READ) begin
          if (normal_frames != 2'd2) normal_frames <= normal_frames + 2'd1;
          if (normal_frames != 2'd0) valid <= 1'b1;
        end
      end
    end
  end

endmodule
