// ----------------------------------------------------------------------------
// coatrap_track.sv    Drift and amplitude tracking in lock
// ----------------------------------------------------------------------------

module coatrap_track (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       hi,
  input  logic       lo,
  input  logic       ahi,
  input  logic       alo,
  input  logic [5:0] dac,
  input  logic [3:0] amp,
  output logic       dac_up,
  output logic       dac_down,
  output logic       amp_up,
  output logic       amp_down,
  output logic       dac_end
);

  localparam int STEP_CYCLES = 400;      // 4 us between steps

  logic [8:0] timer;
  logic       tick;

  assign tick = enable && (timer == 9'(STEP_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) timer <= 9'd0;
    else if (!enable || tick) timer <= 9'd0;
    else timer <= timer + 9'd1;
  end

  // A higher vtrk raises the frequency, so vctrl above the window (hi) steps the DAC up
  assign dac_up   = tick && hi && dac != 6'd63;
  assign dac_down = tick && lo && !hi && dac != 6'd0;
  assign dac_end  = tick && ((hi && dac >= 6'd62) || (lo && !hi && dac <= 6'd1));

  assign amp_up   = tick && alo && amp != 4'd15;
  assign amp_down = tick && ahi && !alo && amp != 4'd0;

endmodule
