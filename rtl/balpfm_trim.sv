// ============================================================================
// balpfm_trim.sv: successive-approximation search of the trim code
// ============================================================================

`timescale 1ns / 1ps

module balpfm_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       init_end,
  input  logic       gap_next,
  input  logic       sample_strobe,
  input  logic [4:0] sample,
  output logic [4:0] trim,
  output logic       cal,
  output logic       cal_done,
  output logic       cal_fail
);

  // --------------------------------------------------------------------------
  // Frame counts, against 533.3 for 100 nA over 640 us at 120 fC a count
  // --------------------------------------------------------------------------
  localparam logic [6:0]  FRAME_READS = 7'd64;
  localparam logic [10:0] KEEP_ABOVE  = 11'd529;  // target less half an LSB step, so the search rounds
  localparam logic [10:0] CHECK_LOW   = 11'd525;  // target less one LSB step (7 to 9 counts)
  localparam logic [10:0] CHECK_HIGH  = 11'd542;  // target plus one LSB step
  localparam logic [4:0]  MID_CODE    = 5'b10000;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    TRIAL,
    CHECK,
    DONE
  } state_t;

  state_t      state;
  logic [2:0]  bit_index;
  logic [6:0]  reads;
  logic [10:0] total;
  logic        frame_done;
  logic        keep;
  logic [4:0]  tried_bit;
  logic [4:0]  kept_code;

  assign frame_done = (reads == FRAME_READS + 7'd1);
  assign keep       = (total > KEEP_ABOVE);
  assign tried_bit  = 5'b00001 << bit_index;
  assign kept_code  = keep ? trim : (trim & ~tried_bit);

  // --------------------------------------------------------------------------
  // Frame count of the present stage
  // --------------------------------------------------------------------------
  // A new code takes effect at a gap start, while the sub-integration read
  // in that gap ran at the old code, so the first read of a stage is
  // dropped and a stage lasts 65 sub-integrations.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reads <= 7'd0;
      total <= 11'd0;
    end else if (init_end) begin
      reads <= 7'd1;
      total <= 11'd0;
    end else if (gap_next && frame_done) begin
      reads <= 7'd0;
      total <= 11'd0;
    end else if (sample_strobe && cal && !frame_done) begin
      reads <= reads + 7'd1;
      if (reads != 7'd0) total <= total + {6'd0, sample};
    end
  end

  // --------------------------------------------------------------------------
  // Search; the code changes only as a gap begins
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      bit_index <= 3'd4;
      trim      <= MID_CODE;
      cal       <= 1'b0;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (init_end) begin
            cal   <= 1'b1;
            state <= SETTLE;
          end

        SETTLE:
          if (gap_next && frame_done) begin
            trim      <= MID_CODE;
            bit_index <= 3'd4;
            state     <= TRIAL;
          end

        TRIAL:
          if (gap_next && frame_done) begin
            if (bit_index == 3'd0) begin
              trim  <= kept_code;
              state <= CHECK;
            end else begin
              trim      <= kept_code | (tried_bit >> 1);
              bit_index <= bit_index - 3'd1;
            end
          end

        CHECK:
          if (gap_next && frame_done) begin
            cal      <= 1'b0;
            cal_done <= 1'b1;
            cal_fail <= (total < CHECK_LOW) || (total > CHECK_HIGH);
            state    <= DONE;
          end

        default: ;
      endcase
    end
  end

endmodule
