// ----------------------------------------------------------------------------
// coatrap_seq.sv    Start-up, handover, lock and relock sequencer
// ----------------------------------------------------------------------------

module coatrap_seq (
  input  logic       clk,
  input  logic       rst_n,

  input  logic       en,
  input  logic       manual,
  input  logic       relock_en,

  input  logic       hi,
  input  logic       lo,
  input  logic       band_done,
  input  logic       band_fail,
  input  logic       amp_done,
  input  logic       amp_fail_found,
  input  logic       lock_clean,
  input  logic       lock_lost,
  input  logic       dac_end_set,

  output logic [3:0] state,
  output logic       pd,
  output logic       fll_en,
  output logic       ss_en,
  output logic       trk,
  output logic       pre,
  output logic       pfd_rst,
  output logic       clr,
  output logic       det_en,
  output logic       lock,
  output logic       band_enable,
  output logic       band_start,
  output logic       amp_enable,
  output logic       amp_start,
  output logic       detect,
  output logic       tracking,
  output logic       code_default,
  output logic       dac_center,
  output logic       lol_event,
  output logic       cal_fail,
  output logic       amp_fail,
  output logic       dac_end
);

  // ---------------------------------------------------------------- states, as read in STATUS
  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] START     = 4'd1;
  localparam logic [3:0] BAND      = 4'd2;
  localparam logic [3:0] AMP       = 4'd3;
  localparam logic [3:0] HANDOVER  = 4'd4;
  localparam logic [3:0] CLEAR     = 4'd5;
  localparam logic [3:0] LOCK_WAIT = 4'd6;
  localparam logic [3:0] LOCKED    = 4'd7;
  localparam logic [3:0] RELOCK    = 4'd8;
  localparam logic [3:0] FAIL      = 4'd9;

  // ---------------------------------------------------------------- timing, 100 MHz clocks
  localparam int START_CYCLES    = 100;  // bias and VCO start, 1 us
  localparam int HANDOVER_CYCLES = 100;  // sampling path settles before act is cleared, 1 us
  localparam int RELOCK_CYCLES   = 180;  // helper settles in search after loss of lock, 1.8 us

  // clr is held 2 clocks, and lock detection waits 4 more while act and far pass the synchronisers
  localparam int CLEAR_PULSE     = 2;
  localparam int CLEAR_CYCLES    = 6;

  logic [7:0] count;
  logic       manual_q;

  // ---------------------------------------------------------------- sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      count        <= 8'd0;
      manual_q     <= 1'b0;
      band_start   <= 1'b0;
      amp_start    <= 1'b0;
      code_default <= 1'b0;
      dac_center   <= 1'b0;
      lol_event    <= 1'b0;
      cal_fail     <= 1'b0;
      amp_fail     <= 1'b0;
      dac_end      <= 1'b0;
    end else begin
      manual_q     <= manual;
      band_start   <= 1'b0;
      amp_start    <= 1'b0;
      code_default <= 1'b0;
      dac_center   <= 1'b0;
      lol_event    <= 1'b0;
      if (count != 8'd0) count <= count - 8'd1;
      if (dac_end_set) dac_end <= 1'b1;

      // leaving manual restarts from reset, as does a new enable
      if (!en) state <= IDLE;
      else if ((manual_q && !manual) || state == IDLE) begin
        state        <= START;
        count        <= 8'(START_CYCLES - 1);
        code_default <= 1'b1;
        cal_fail     <= 1'b0;
        amp_fail     <= 1'b0;
        dac_end      <= 1'b0;
      end else begin
        case (state)
          START: begin
            if (count == 8'd0) begin
              if (manual) begin
                state <= HANDOVER;
                count <= 8'(HANDOVER_CYCLES - 1);
              end else begin
                state      <= BAND;
                band_start <= 1'b1;
                dac_center <= 1'b1;
              end
            end
          end

          BAND: begin
            if (manual) begin
              state <= HANDOVER;
              count <= 8'(HANDOVER_CYCLES - 1);
            end else if (band_done && band_fail) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
            end else if (band_done) begin
              state     <= AMP;
              amp_start <= 1'b1;
            end
          end

          AMP: begin
            if (manual || amp_done) begin
              state <= HANDOVER;
              count <= 8'(HANDOVER_CYCLES - 1);
            end
            if (amp_done) amp_fail <= amp_fail_found;
          end

          HANDOVER: begin
            if (count == 8'd0) begin
              state <= CLEAR;
              count <= 8'(CLEAR_CYCLES - 1);
            end
          end

          CLEAR: begin
            if (count == 8'd0) state <= LOCK_WAIT;
          end

          // Loss of lock sets lol only from lock. In manual, or without relock_en, the loop stays in tracking
          // and act is cleared again; otherwise the helper settles in search before a new handover.
          LOCK_WAIT, LOCKED: begin
            if (lock_lost) begin
              lol_event <= (state == LOCKED);
              if (manual || !relock_en) begin
                state <= CLEAR;
                count <= 8'(CLEAR_CYCLES - 1);
              end else begin
                state <= RELOCK;
                count <= 8'(RELOCK_CYCLES - 1);
              end
            end else if (lock_clean) state <= LOCKED;
          end

          // back to handover if vctrl is in the window, else search the bank again
          RELOCK: begin
            if (manual || (count == 8'd0 && !hi && !lo)) begin
              state <= HANDOVER;
              count <= 8'(HANDOVER_CYCLES - 1);
            end else if (count == 8'd0) begin
              state      <= BAND;
              band_start <= 1'b1;
              dac_center <= 1'b1;
              dac_end    <= 1'b0;
            end
          end

          FAIL: begin
            if (manual) begin
              state <= HANDOVER;
              count <= 8'(HANDOVER_CYCLES - 1);
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // ---------------------------------------------------------------- controls
  always_comb begin
    pd          = (state == IDLE);
    fll_en      = (state != IDLE) && (state != START);
    ss_en       = (state == HANDOVER) || (state == CLEAR) || (state == LOCK_WAIT) || (state == LOCKED);
    trk         = ss_en;
    pre         = (state == START);
    pfd_rst     = (state == IDLE) || (state == START);
    clr         = (state == CLEAR) && (count >= 8'(CLEAR_CYCLES - CLEAR_PULSE));
    det_en      = (state == AMP) || ss_en || (state == RELOCK);
    lock        = (state == LOCKED);
    band_enable = (state == BAND);
    amp_enable  = (state == AMP);
    detect      = (state == LOCK_WAIT) || (state == LOCKED);
    tracking    = (state == LOCKED) && !manual;
  end

endmodule
