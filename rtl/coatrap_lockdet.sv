// ----------------------------------------------------------------------------
// coatrap_lockdet.sv    Lock and loss-of-lock detection
// ----------------------------------------------------------------------------

module coatrap_lockdet (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic far,
  input  logic act,
  output logic clean,
  output logic lost
);

  localparam int LOCK_CYCLES = 128;      // clocks with neither far nor act before lock
  localparam int FAR_SAMPLES = 4;        // consecutive far samples that lose lock

  logic [7:0] quiet;
  logic [1:0] far_run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet   <= 8'd0;
      far_run <= 2'd0;
    end else if (!enable) begin
      quiet   <= 8'd0;
      far_run <= 2'd0;
    end else begin
      if (far || act) quiet <= 8'd0;
      else if (!clean) quiet <= quiet + 8'd1;

      if (!far) far_run <= 2'd0;
      else if (far_run != 2'(FAR_SAMPLES - 1)) far_run <= far_run + 2'd1;
    end
  end

  assign clean = (quiet == 8'(LOCK_CYCLES));
  assign lost  = enable && (act || (far && far_run == 2'(FAR_SAMPLES - 1)));

endmodule
