// ----------------------------------------------------------------------------
// coatrap_band.sv    Band search through the helper loop
// ----------------------------------------------------------------------------

module coatrap_band (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       hi,
  input  logic       lo,
  output logic       done,
  output logic       fail,
  output logic       load,
  output logic [4:0] code,
  output logic       pre,
  output logic       pfd_rst
);

  // ---------------------------------------------------------------- timing, 100 MHz clocks
  localparam int PRESET_CYCLES = 20;     // 0.2 us, PFD in reset, filter preset
  localparam int SETTLE_CYCLES = 180;    // 1.8 us, helper in search

  localparam logic [4:0] FIRST_CODE = 5'd16;
  localparam logic [4:0] LAST_CODE  = 5'd31;

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] PRESET = 2'd1;
  localparam logic [1:0] SETTLE = 2'd2;

  logic [1:0] phase;
  logic [7:0] count;
  logic [2:0] bit_index;
  logic [4:0] prefix;
  logic [4:0] next_prefix;
  logic       extra;

  // Code 0 is the highest frequency. vctrl above the window (hi) asks for more frequency, so the bit under
  // trial is cleared; below the window (lo) it is kept.
  assign next_prefix = lo ? code : prefix;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      count     <= 8'd0;
      bit_index <= 3'd0;
      prefix    <= 5'd0;
      code      <= FIRST_CODE;
      extra     <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      load      <= 1'b0;
    end else begin
      done <= 1'b0;
      load <= 1'b0;

      if (!enable) phase <= IDLE;
      else if (start) begin
        phase     <= PRESET;
        count     <= 8'(PRESET_CYCLES - 1);
        bit_index <= 3'd4;
        prefix    <= 5'd0;
        code      <= FIRST_CODE;
        extra     <= 1'b0;
        fail      <= 1'b0;
        load      <= 1'b1;
      end else begin
        case (phase)
          PRESET: begin
            if (count != 8'd0) count <= count - 8'd1;
            else begin
              phase <= SETTLE;
              count <= 8'(SETTLE_CYCLES - 1);
            end
          end

          SETTLE: begin
            if (count != 8'd0) count <= count - 8'd1;
            else begin
              count <= 8'(PRESET_CYCLES - 1);

              // in the window: this code
              if (!hi && !lo) begin
                phase <= IDLE;
                done  <= 1'b1;

              // extra trial outside too: give up and stay on the helper
              end else if (extra) begin
                phase <= IDLE;
                done  <= 1'b1;
                fail  <= 1'b1;

              // next bit
              end else if (bit_index != 3'd0) begin
                prefix    <= next_prefix;
                code      <= next_prefix | (5'd1 << (bit_index - 3'd1));
                bit_index <= bit_index - 3'd1;
                phase     <= PRESET;
                load      <= 1'b1;

              // one extra trial at the neighbouring code
              end else if (hi ? code == 5'd0 : code == LAST_CODE) begin
                phase <= IDLE;
                done  <= 1'b1;
                fail  <= 1'b1;
              end else begin
                code  <= hi ? code - 5'd1 : code + 5'd1;
                extra <= 1'b1;
                phase <= PRESET;
                load  <= 1'b1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  assign pre     = (phase == PRESET);
  assign pfd_rst = (phase == PRESET);

endmodule
