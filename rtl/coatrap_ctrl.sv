// ----------------------------------------------------------------------------
// coatrap_ctrl.sv    Coatrap control logic
// ----------------------------------------------------------------------------

module coatrap_ctrl (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [2:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,

  input  logic        hi,
  input  logic        lo,
  input  logic        far,
  input  logic        act,
  input  logic        ahi,
  input  logic        alo,

  output logic [4:0]  band,
  output logic [5:0]  dac,
  output logic [3:0]  amp,
  output logic        ss_en,
  output logic        fll_en,
  output logic        trk,
  output logic        pre,
  output logic        pfd_rst,
  output logic        clr,
  output logic        pd,
  output logic        det_en,
  output logic        lock
);

  logic       reset_n;
  logic       hi_s, lo_s, far_s, act_s, ahi_s, alo_s;

  logic       en, manual, relock_en;
  logic [3:0] state;
  logic       cal_fail, amp_fail, dac_end;

  logic       seq_pd, seq_fll_en, seq_ss_en, seq_trk, seq_pre, seq_pfd_rst, seq_clr, seq_det_en, seq_lock;
  logic       band_enable, band_start, band_done, band_fail, band_load, band_pre, band_pfd_rst;
  logic [4:0] band_code;
  logic       amp_enable, amp_start, amp_done, amp_fail_found, amp_load;
  logic [3:0] amp_code;
  logic       detect, lock_clean, lock_lost;
  logic       tracking, dac_up, dac_down, amp_up, amp_down, dac_end_set;
  logic       code_default, dac_center, lol_event;

  // ---------------------------------------------------------------- reset and synchronisers
  coatrap_sync #(.WIDTH(1)) u_reset_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (reset_n)
  );

  coatrap_sync #(.WIDTH(6)) u_status_sync (
    .clk   (clk),
    .rst_n (reset_n),
    .d     ({hi, lo, far, act, ahi, alo}),
    .q     ({hi_s, lo_s, far_s, act_s, ahi_s, alo_s})
  );

  // ---------------------------------------------------------------- registers
  coatrap_regs u_regs (
    .clk          (clk),
    .rst_n        (reset_n),
    .paddr        (paddr),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (pwrite),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .en           (en),
    .manual       (manual),
    .relock_en    (relock_en),
    .lock         (lock),
    .cal_fail     (cal_fail),
    .amp_fail     (amp_fail),
    .dac_end      (dac_end),
    .state        (state),
    .lol_event    (lol_event),
    .code_default (code_default),
    .band_load    (band_load),
    .band_value   (band_code),
    .dac_center   (dac_center),
    .dac_up       (dac_up),
    .dac_down     (dac_down),
    .amp_load     (amp_load),
    .amp_value    (amp_code),
    .amp_up       (amp_up),
    .amp_down     (amp_down),
    .band         (band),
    .dac          (dac),
    .amp          (amp)
  );

  // ---------------------------------------------------------------- sequencer
  coatrap_seq u_seq (
    .clk            (clk),
    .rst_n          (reset_n),
    .en             (en),
    .manual         (manual),
    .relock_en      (relock_en),
    .hi             (hi_s),
    .lo             (lo_s),
    .band_done      (band_done),
    .band_fail      (band_fail),
    .amp_done       (amp_done),
    .amp_fail_found (amp_fail_found),
    .lock_clean     (lock_clean),
    .lock_lost      (lock_lost),
    .dac_end_set    (dac_end_set),
    .state          (state),
    .pd             (seq_pd),
    .fll_en         (seq_fll_en),
    .ss_en          (seq_ss_en),
    .trk            (seq_trk),
    .pre            (seq_pre),
    .pfd_rst        (seq_pfd_rst),
    .clr            (seq_clr),
    .det_en         (seq_det_en),
    .lock           (seq_lock),
    .band_enable    (band_enable),
    .band_start     (band_start),
    .amp_enable     (amp_enable),
    .amp_start      (amp_start),
    .detect         (detect),
    .tracking       (tracking),
    .code_default   (code_default),
    .dac_center     (dac_center),
    .lol_event      (lol_event),
    .cal_fail       (cal_fail),
    .amp_fail       (amp_fail),
    .dac_end        (dac_end)
  );

  coatrap_band u_band (
    .clk     (clk),
    .rst_n   (reset_n),
    .enable  (band_enable),
    .start   (band_start),
    .hi      (hi_s),
    .lo      (lo_s),
    .done    (band_done),
    .fail    (band_fail),
    .load    (band_load),
    .code    (band_code),
    .pre     (band_pre),
    .pfd_rst (band_pfd_rst)
  );

  coatrap_ampcal u_ampcal (
    .clk    (clk),
    .rst_n  (reset_n),
    .enable (amp_enable),
    .start  (amp_start),
    .ahi    (ahi_s),
    .alo    (alo_s),
    .done   (amp_done),
    .fail   (amp_fail_found),
    .load   (amp_load),
    .code   (amp_code)
  );

  coatrap_lockdet u_lockdet (
    .clk    (clk),
    .rst_n  (reset_n),
    .enable (detect),
    .far    (far_s),
    .act    (act_s),
    .clean  (lock_clean),
    .lost   (lock_lost)
  );

  coatrap_track u_track (
    .clk      (clk),
    .rst_n    (reset_n),
    .enable   (tracking),
    .hi       (hi_s),
    .lo       (lo_s),
    .ahi      (ahi_s),
    .alo      (alo_s),
    .dac      (dac),
    .amp      (amp),
    .dac_up   (dac_up),
    .dac_down (dac_down),
    .amp_up   (amp_up),
    .amp_down (amp_down),
    .dac_end  (dac_end_set)
  );

  // ---------------------------------------------------------------- registered controls to the analog blocks
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pd      <= 1'b1;
      fll_en  <= 1'b0;
      ss_en   <= 1'b0;
      trk     <= 1'b0;
      pre     <= 1'b0;
      pfd_rst <= 1'b1;
      clr     <= 1'b0;
      det_en  <= 1'b0;
      lock    <= 1'b0;
    end else begin
      pd      <= seq_pd;
      fll_en  <= seq_fll_en;
      ss_en   <= seq_ss_en;
      trk     <= seq_trk;
      pre     <= seq_pre || band_pre;
      pfd_rst <= seq_pfd_rst || band_pfd_rst;
      clr     <= seq_clr;
      det_en  <= seq_det_en;
      lock    <= seq_lock;
    end
  end

endmodule
