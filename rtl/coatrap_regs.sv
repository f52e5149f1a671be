// ----------------------------------------------------------------------------
// coatrap_regs.sv    Register block and code registers
// ----------------------------------------------------------------------------

module coatrap_regs (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [2:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,

  output logic        en,
  output logic        manual,
  output logic        relock_en,

  input  logic        lock,
  input  logic        cal_fail,
  input  logic        amp_fail,
  input  logic        dac_end,
  input  logic [3:0]  state,
  input  logic        lol_event,

  input  logic        code_default,
  input  logic        band_load,
  input  logic [4:0]  band_value,
  input  logic        dac_center,
  input  logic        dac_up,
  input  logic        dac_down,
  input  logic        amp_load,
  input  logic [3:0]  amp_value,
  input  logic        amp_up,
  input  logic        amp_down,

  output logic [4:0]  band,
  output logic [5:0]  dac,
  output logic [3:0]  amp
);

  // ---------------------------------------------------------------- map
  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] STATUS = 3'd1;
  localparam logic [2:0] BAND   = 3'd2;
  localparam logic [2:0] DAC    = 3'd3;
  localparam logic [2:0] AMP    = 3'd4;
  localparam logic [2:0] LOLCNT = 3'd5;

  localparam logic [4:0] BAND_RESET = 5'd16;
  localparam logic [5:0] DAC_RESET  = 6'd32;
  localparam logic [3:0] AMP_RESET  = 4'd8;

  localparam int LOL_BIT = 4;

  logic       write;
  logic       lol;
  logic [7:0] lol_count;

  assign write = psel && penable && pwrite;

  // ---------------------------------------------------------------- CTRL
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en        <= 1'b0;
      manual    <= 1'b0;
      relock_en <= 1'b0;
    end else if (write && paddr == CTRL) begin
      en        <= pwdata[0];
      manual    <= pwdata[1];
      relock_en <= pwdata[2];
    end
  end

  // ---------------------------------------------------------------- loss-of-lock flag and count
  // A loss of lock in the same cycle as a clearing write wins, so no event is lost.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lol       <= 1'b0;
      lol_count <= 8'd0;
    end else begin
      if (lol_event) lol <= 1'b1;
      else if (write && paddr == STATUS && pwdata[LOL_BIT]) lol <= 1'b0;

      if (lol_event) begin
        if (write && paddr == LOLCNT) lol_count <= 8'd1;
        else if (lol_count != 8'hff) lol_count <= lol_count + 8'd1;
      end else if (write && paddr == LOLCNT) lol_count <= 8'd0;
    end
  end

  // ---------------------------------------------------------------- codes
  // The live codes are these registers. The sequencer moves them while manual is low, and software writes
  // them while manual is high, so setting manual changes no code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band <= BAND_RESET;
      dac  <= DAC_RESET;
      amp  <= AMP_RESET;
    end else if (manual) begin
      if (write && paddr == BAND) band <= pwdata[4:0];
      if (write && paddr == DAC)  dac  <= pwdata[5:0];
      if (write && paddr == AMP)  amp  <= pwdata[3:0];
    end else if (code_default) begin
      band <= BAND_RESET;
      dac  <= DAC_RESET;
      amp  <= AMP_RESET;
    end else begin
      if (band_load) band <= band_value;

      if (dac_center) dac <= DAC_RESET;
      else if (dac_up && dac != 6'd63) dac <= dac + 6'd1;
      else if (dac_down && dac != 6'd0) dac <= dac - 6'd1;

      if (amp_load) amp <= amp_value;
      else if (amp_up && amp != 4'd15) amp <= amp + 4'd1;
      else if (amp_down && amp != 4'd0) amp <= amp - 4'd1;
    end
  end

  // ---------------------------------------------------------------- read
  always_comb begin
    prdata = 16'd0;
    case (paddr)
      CTRL:    prdata[2:0]  = {relock_en, manual, en};
      STATUS:  prdata[11:0] = {state, 3'd0, lol, dac_end, amp_fail, cal_fail, lock};
      BAND:    prdata[4:0]  = band;
      DAC:     prdata[5:0]  = dac;
      AMP:     prdata[3:0]  = amp;
      LOLCNT:  prdata[7:0]  = lol_count;
      default: prdata       = 16'd0;
    endcase
  end

endmodule
