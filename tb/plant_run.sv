// ----------------------------------------------------------------------------
// plant_run.sv    Plant alone under fixed controls
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module plant_run;
  logic [4:0] band;
  logic [5:0] dac;
  logic [3:0] amp;
  logic       ss_en, fll_en, trk, pre, pfd_rst, clr, pd, det_en;
  logic       ref_clk, clk, hi, lo, far, act, ahi, alo;
  real        temp_c, ref_shift_s;
  real        vctrl_v, phase_error_s, f_vco_hz, amplitude_v, fbk_error_s;
  int         ref_cycles, slips;

  coatrap_plant plant (.*);

  initial begin
    string mode;
    int    code, cycles, search_cycles, lock_slips;
    real   temp_start, temp_rate, peak_error, time_s;

    // open: filter held at its preset, both pumps off; search: helper alone; lock: helper, then handover
    if (!$value$plusargs("mode=%s", mode)) mode = "lock";
    if (!$value$plusargs("band=%d", code)) code = 11;
    band = code[4:0];
    if (!$value$plusargs("dac=%d", code)) code = 32;
    dac = code[5:0];
    if (!$value$plusargs("amp=%d", code)) code = 8;
    amp = code[3:0];
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 2000;
    if (!$value$plusargs("search_cycles=%d", search_cycles)) search_cycles = 1000;
    if (!$value$plusargs("temp_start=%g", temp_start)) temp_start = 27.0;
    if (!$value$plusargs("temp_rate=%g", temp_rate)) temp_rate = 0.0;
    if (!$value$plusargs("ref_shift=%g", ref_shift_s)) ref_shift_s = 0.0;
    if (mode != "open" && mode != "search" && mode != "lock") $fatal(1, "plant_run: unknown mode %s", mode);

    temp_c = temp_start;
    pd = 0;
    det_en = 1;
    ss_en = 0;
    fll_en = 0;
    trk = 0;
    clr = 0;
    pre = 1;
    pfd_rst = 1;
    peak_error = 0.0;
    lock_slips = 0;

    for (int k = 0; k < cycles; k++) begin
      @(posedge ref_clk);
      time_s = $realtime * 1.0e-12;
      temp_c = temp_start + temp_rate * time_s;
      if (mode != "open" && k == search_cycles / 4) begin
        pre = 0;
        pfd_rst = 0;
        fll_en = 1;
      end
      if (mode == "lock" && k == search_cycles) begin
        ss_en = 1;
        trk = 1;
      end
      clr = (mode == "lock" && k >= search_cycles + 200 && k < search_cycles + 204);
      if (mode == "lock" && k == search_cycles + 400) lock_slips = slips;
      if (mode == "lock" && k > search_cycles + 400) begin
        if (phase_error_s > peak_error) peak_error = phase_error_s;
        if (-phase_error_s > peak_error) peak_error = -phase_error_s;
      end
    end

    $display("ref_cycles = %0d", ref_cycles);
    $display("temp_c = %.4f", temp_c);
    $display("vctrl_v = %.6f", vctrl_v);
    $display("f_vco_hz = %.3f", f_vco_hz);
    $display("amplitude_v = %.4f", amplitude_v);
    $display("phase_error_ps = %.4f", phase_error_s * 1e12);
    $display("fbk_error_ps = %.4f", fbk_error_s * 1e12);
    $display("peak_phase_ps = %.4f", peak_error * 1e12);
    $display("slips = %0d", slips);
    $display("lock_slips = %0d", slips - lock_slips);
    $display("hi = %0d", hi);
    $display("lo = %0d", lo);
    $display("far = %0d", far);
    $display("act = %0d", act);
    $display("ahi = %0d", ahi);
    $display("alo = %0d", alo);
    $finish;
  end
endmodule
