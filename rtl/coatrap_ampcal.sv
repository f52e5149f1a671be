// ----------------------------------------------------------------------------
// coatrap_ampcal.sv    Amplitude calibration at the band found
// ----------------------------------------------------------------------------

module coatrap_ampcal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       ahi,
  input  logic       alo,
  output logic       done,
  output logic       fail,
  output logic       load,
  output logic [3:0] code
);

  localparam int TRIAL_CYCLES = 30;      // 0.3 us a trial

  localparam logic [3:0] FIRST_CODE = 4'd8;

  logic       running;
  logic [4:0] count;
  logic [1:0] bit_index;
  logic [3:0] prefix;
  logic [3:0] next_prefix;
  logic       check;

  // ahi means the amplitude is too large, so the bit under trial is cleared; alo keeps it
  assign next_prefix = alo ? code : prefix;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running   <= 1'b0;
      count     <= 5'd0;
      bit_index <= 2'd0;
      prefix    <= 4'd0;
      code      <= FIRST_CODE;
      check     <= 1'b0;
      done      <= 1'b0;
      fail      <= 1'b0;
      load      <= 1'b0;
    end else begin
      done <= 1'b0;
      load <= 1'b0;

      if (!enable) running <= 1'b0;
      else if (start) begin
        running   <= 1'b1;
        count     <= 5'(TRIAL_CYCLES - 1);
        bit_index <= 2'd3;
        prefix    <= 4'd0;
        code      <= FIRST_CODE;
        check     <= 1'b0;
        fail      <= 1'b0;
        load      <= 1'b1;
      end else if (running) begin
        if (count != 5'd0) count <= count - 5'd1;
        else begin
          count <= 5'(TRIAL_CYCLES - 1);

          // between alo and ahi: this code
          if (!ahi && !alo) begin
            running <= 1'b0;
            done    <= 1'b1;

          // the last code checked is outside too
          end else if (check) begin
            running <= 1'b0;
            done    <= 1'b1;
            fail    <= 1'b1;

          // next bit
          end else if (bit_index != 2'd0) begin
            prefix    <= next_prefix;
            code      <= next_prefix | (4'd1 << (bit_index - 2'd1));
            bit_index <= bit_index - 2'd1;
            load      <= 1'b1;

          // The last bit was kept on alo, so the code left is too small. On ahi it was cleared and the
          // code left gets one more trial. It is new only when every trial read ahi (code 0); otherwise it
          // repeats a trial that read alo and ends in amp_fail.
          end else if (alo) begin
            running <= 1'b0;
            done    <= 1'b1;
            fail    <= 1'b1;
          end else begin
            code  <= prefix;
            check <= 1'b1;
            load  <= 1'b1;
          end
        end
      end
    end
  end

endmodule
