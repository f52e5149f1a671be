// ----------------------------------------------------------------------------
// plant_top.sv    Plant alone with held codes, from a preset
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module plant_top #(
  parameter int SUBSTEPS = 20
);
  logic [4:0] band;
  logic [5:0] dac;
  logic [3:0] amp;
  logic       ss_en, fll_en, trk, pre, pfd_rst, clr, pd, det_en;
  logic       ref_clk, clk, hi, lo, far, act, ahi, alo;
  real        temp_c, ref_shift_s, vctrl_v, phase_error_s, f_vco_hz, amplitude_v;
  int         ref_cycles, slips;

  coatrap_plant #(.SUBSTEPS(SUBSTEPS)) plant (
    .band(band), .dac(dac), .amp(amp), .ss_en(ss_en), .fll_en(fll_en), .trk(trk), .pre(pre),
    .pfd_rst(pfd_rst), .clr(clr), .pd(pd), .det_en(det_en), .ref_clk(ref_clk), .clk(clk), .hi(hi), .lo(lo),
    .far(far), .act(act), .ahi(ahi), .alo(alo), .temp_c(temp_c), .ref_shift_s(ref_shift_s), .vctrl_v(vctrl_v),
    .phase_error_s(phase_error_s), .f_vco_hz(f_vco_hz), .amplitude_v(amplitude_v), .ref_cycles(ref_cycles),
    .slips(slips)
  );

  // The error published on an edge belongs to the window before the last, so each trace line carries
  // the index of the window it came from.
  initial begin
    int    code, preset, cycles, trace, released;
    real   shift;
    string trace_name;

    if (!$value$plusargs("band=%d", code)) $fatal(1, "plant_top: +band= is required");
    band = code[4:0];
    if (!$value$plusargs("dac=%d", code)) $fatal(1, "plant_top: +dac= is required");
    dac = code[5:0];
    if (!$value$plusargs("amp=%d", code)) $fatal(1, "plant_top: +amp= is required");
    amp = code[3:0];
    if (!$value$plusargs("trk=%d", code)) $fatal(1, "plant_top: +trk= is required");
    trk = code[0];
    if (!$value$plusargs("ss_en=%d", code)) $fatal(1, "plant_top: +ss_en= is required");
    ss_en = code[0];
    if (!$value$plusargs("fll_en=%d", code)) code = 1;
    fll_en = code[0];
    if (!$value$plusargs("preset=%d", preset)) preset = 100;
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "plant_top: +cycles= is required");
    if (!$value$plusargs("shift=%f", shift)) shift = 0.0;
    if (!$value$plusargs("temp=%f", temp_c)) $fatal(1, "plant_top: +temp= is required");
    if (!$value$plusargs("trace=%s", trace_name)) $fatal(1, "plant_top: +trace= is required");
    trace = $fopen(trace_name, "w");
    if (trace == 0) $fatal(1, "plant_top: cannot write %s", trace_name);

    ref_shift_s = shift;
    pd = 0; det_en = 0; clr = 0;
    pre = 1; pfd_rst = 1;

    repeat (preset) @(posedge ref_clk);
    pre = 0; pfd_rst = 0;
    released = ref_cycles;
    $display("released_window = %0d", released);

    repeat (cycles + 2) begin
      @(posedge ref_clk);
      $fdisplay(trace, "%0d %.6e %.6f %0d %0d %0d", ref_cycles - 2, phase_error_s, vctrl_v, act, far, slips);
    end
    $fclose(trace);
    $display("bench_done = 1");
    $finish;
  end

endmodule
