// ----------------------------------------------------------------------------
// bench_top.sv    Logic and plant for the model and ramp benches
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module bench_top #(
  parameter int SUBSTEPS = 20
);
  localparam int CTRL = 0, STATUS = 1, BAND = 2, DAC = 3, AMP = 4, LOLCNT = 5;
  localparam int EN = 1, MANUAL = 2, RELOCK = 4;
  localparam int MAX_TONES = 64;

  logic [4:0]  band;
  logic [5:0]  dac;
  logic [3:0]  amp;
  logic        ss_en, fll_en, trk, pre, pfd_rst, clr, pd, det_en;
  logic        ref_clk, clk, hi, lo, far, act, ahi, alo;
  real         temp_c, ref_shift_s, vctrl_v, phase_error_s, f_vco_hz, amplitude_v;
  int          ref_cycles, slips;

  logic        rst_n, psel, penable, pwrite, lock;
  logic [2:0]  paddr;
  logic [15:0] pwdata, prdata;

  coatrap_plant #(.SUBSTEPS(SUBSTEPS)) plant (
    .band(band), .dac(dac), .amp(amp), .ss_en(ss_en), .fll_en(fll_en), .trk(trk), .pre(pre),
    .pfd_rst(pfd_rst), .clr(clr), .pd(pd), .det_en(det_en), .ref_clk(ref_clk), .clk(clk), .hi(hi), .lo(lo),
    .far(far), .act(act), .ahi(ahi), .alo(alo), .temp_c(temp_c), .ref_shift_s(ref_shift_s), .vctrl_v(vctrl_v),
    .phase_error_s(phase_error_s), .f_vco_hz(f_vco_hz), .amplitude_v(amplitude_v), .ref_cycles(ref_cycles),
    .slips(slips)
  );

  coatrap_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .paddr(paddr), .psel(psel), .penable(penable), .pwrite(pwrite), .pwdata(pwdata),
    .prdata(prdata), .hi(hi), .lo(lo), .far(far), .act(act), .ahi(ahi), .alo(alo), .band(band), .dac(dac),
    .amp(amp), .ss_en(ss_en), .fll_en(fll_en), .trk(trk), .pre(pre), .pfd_rst(pfd_rst), .clr(clr), .pd(pd),
    .det_en(det_en), .lock(lock)
  );

  // ---------------------------------------------------------------- bus

  task automatic bus_write(int address, int data);
    @(posedge clk);
    psel <= 1; pwrite <= 1; paddr <= address[2:0]; pwdata <= data[15:0];
    @(posedge clk);
    penable <= 1;
    @(posedge clk);
    psel <= 0; penable <= 0; pwrite <= 0;
  endtask

  task automatic bus_read(int address, output int data);
    @(posedge clk);
    psel <= 1; pwrite <= 0; paddr <= address[2:0];
    @(posedge clk);
    penable <= 1;
    @(posedge clk);
    data = prdata;
    psel <= 0; penable <= 0;
  endtask

  // ---------------------------------------------------------------- reference phase modulation

  int  tones;
  real tone_hz [MAX_TONES], tone_s [MAX_TONES], tone_rad [MAX_TONES];
  bit  modulating;
  real shift_now, shift_prev, edge_time;

  function automatic real modulation(real t);
    real sum = 0.0;
    for (int k = 0; k < tones; k++) sum += tone_s[k] * $sin(6.283185307179586 * tone_hz[k] * t + tone_rad[k]);
    return sum;
  endfunction

  task automatic read_tones(string path);
    int fd, count;
    real f, a, p;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "bench_top: cannot open %s", path);
    tones = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%f %f %f\n", f, a, p);
      if (count == 3) begin
        if (tones == MAX_TONES) $fatal(1, "bench_top: more than %0d tones", MAX_TONES);
        tone_hz[tones] = f; tone_s[tones] = a; tone_rad[tones] = p;
        tones++;
      end else if (count > 0) $fatal(1, "bench_top: unparsed tone line in %s", path);
      else break;
    end
    $fclose(fd);
    if (tones == 0) $fatal(1, "bench_top: no tones in %s", path);
  endtask

  // The plant reads ref_shift_s when a window starts, a quarter period before its edge, and publishes that
  // edge's phase error when the next window starts. So on edge k the error on hand is window k - 1's, whose
  // shift was set on edge k - 2; the shift set now serves window k + 1.
  int  trace;
  int  point;
  bit  tracing;

  bit  trace_all;

  always @(posedge ref_clk) begin
    if (tracing || trace_all)
      $fdisplay(trace, "%0d %0d %.6e %.6e %.6f %0d", point, ref_cycles, shift_prev, phase_error_s, vctrl_v, slips);
    shift_prev = shift_now;
    edge_time = $realtime * 1.0e-12 + 5.0e-9;
    shift_now = modulating ? modulation(edge_time) : 0.0;
    ref_shift_s = shift_now;
  end

  // ---------------------------------------------------------------- cold start

  real t_enable, t_lock;
  int  status, code_band, code_dac, code_amp, lolcnt;

  task automatic cold_start(int timeout_cycles, output bit locked);
    int cycles = 0;
    rst_n = 0;
    repeat (20) @(posedge clk);
    rst_n = 1;
    repeat (20) @(posedge clk);
    fork
      bus_write(CTRL, EN | RELOCK);
      begin
        @(posedge clk iff (psel && penable && pwrite));
        t_enable = $realtime;
      end
    join
    while (!lock && cycles < timeout_cycles) begin
      @(posedge clk);
      cycles++;
    end
    locked = lock;
    t_lock = $realtime;
  endtask

  task automatic report_codes(string prefix);
    bus_read(STATUS, status);
    bus_read(BAND, code_band);
    bus_read(DAC, code_dac);
    bus_read(AMP, code_amp);
    bus_read(LOLCNT, lolcnt);
    $display("%sstatus = %0d", prefix, status);
    $display("%sband = %0d", prefix, code_band);
    $display("%sdac = %0d", prefix, code_dac);
    $display("%samp = %0d", prefix, code_amp);
    $display("%slolcnt = %0d", prefix, lolcnt);
    $display("%svctrl_v = %.6f", prefix, vctrl_v);
    $display("%samplitude_v = %.6f", prefix, amplitude_v);
  endtask

  // ---------------------------------------------------------------- waits and moves

  task automatic wait_us(real us);
    repeat (int'(us * 200.0)) @(posedge ref_clk);
  endtask

  task automatic move_temp(real target, real us);
    int steps = int'(us * 20.0);
    real start = temp_c;
    for (int k = 1; k <= steps; k++) begin
      repeat (10) @(posedge ref_clk);
      temp_c = start + (target - start) * k / steps;
    end
  endtask

  task automatic measure(int index, real preroll_us, real window_us);
    modulating = 1;
    wait_us(preroll_us);
    point = index;
    tracing = 1;
    wait_us(window_us);
    tracing = 0;
    modulating = 0;
  endtask

  // ---------------------------------------------------------------- ramp statistics

  bit    ramping;
  real   baseline, peak_error;
  int    dac_steps, amp_steps, lock_drops, far_cycles, act_cycles;
  int    dac_low, dac_high;
  real   vctrl_low, vctrl_high;
  logic [5:0] dac_seen;
  logic [3:0] amp_seen;
  logic  lock_seen;

  always @(posedge ref_clk) begin
    if (ramping) begin
      if (phase_error_s - baseline > peak_error) peak_error = phase_error_s - baseline;
      if (baseline - phase_error_s > peak_error) peak_error = baseline - phase_error_s;
      if (dac != dac_seen) dac_steps++;
      if (amp != amp_seen) amp_steps++;
      if (lock_seen && !lock) lock_drops++;
      if (far) far_cycles++;
      if (act) act_cycles++;
      if (dac < dac_low) dac_low = dac;
      if (dac > dac_high) dac_high = dac;
      if (vctrl_v < vctrl_low) vctrl_low = vctrl_v;
      if (vctrl_v > vctrl_high) vctrl_high = vctrl_v;
    end
    dac_seen = dac;
    amp_seen = amp;
    lock_seen = lock;
  end

  // ---------------------------------------------------------------- scenarios

  initial begin
    string mode, trace_name, tone_name, log_name;
    int    ramp_log;
    real   temp_start, temp_end, rate, preroll_us, window_us, move_us, settle_us, timeout_us;
    int    points, log_every, start_slips, start_cycles, ramp_cycles;
    real   span_ms, target;
    bit    locked;

    rst_n = 0; psel = 0; penable = 0; pwrite = 0; paddr = 0; pwdata = 0;
    tones = 0; modulating = 0; tracing = 0; ramping = 0; point = 0;
    shift_now = 0.0; shift_prev = 0.0; ref_shift_s = 0.0; trace = 0;

    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "bench_top: +mode= is required");
    if (!$value$plusargs("temp_start=%f", temp_start)) $fatal(1, "bench_top: +temp_start= is required");
    if (!$value$plusargs("timeout_us=%f", timeout_us)) timeout_us = 200.0;
    if (!$value$plusargs("settle_us=%f", settle_us)) settle_us = 10.0;
    if (!$value$plusargs("preroll_us=%f", preroll_us)) preroll_us = 8.0;
    if (!$value$plusargs("window_us=%f", window_us)) window_us = 8.0;
    if (!$value$plusargs("move_us=%f", move_us)) move_us = 150.0;
    if (!$value$plusargs("points=%d", points)) points = 0;
    if ($value$plusargs("tones=%s", tone_name)) read_tones(tone_name);
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace = $fopen(trace_name, "w");
      if (trace == 0) $fatal(1, "bench_top: cannot write %s", trace_name);
    end
    temp_c = temp_start;
    trace_all = $test$plusargs("trace_all") && trace != 0;

    cold_start(int'(timeout_us * 100.0), locked);
    $display("locked = %0d", locked);
    $display("lock_time_us = %.4f", (t_lock - t_enable) * 1.0e-6);
    report_codes("lock_");
    if (!locked) $finish;

    // Operating points: each further parameter file moves the VCO table and carries its own temperature
    // label (+tempK=), which temp_c is moved to at move_us a degree
    if (mode == "model") begin
      wait_us(settle_us);
      bus_write(CTRL, EN | MANUAL | RELOCK);
      start_slips = slips;
      for (int k = 0; k < points; k++) begin
        if (k > 0) begin
          if (!$value$plusargs($sformatf("temp%0d=%%f", k), target)) $fatal(1, "bench_top: +temp%0d= is required", k);
          move_temp(target, move_us * (target > temp_c ? target - temp_c : temp_c - target));
        end
        wait_us(settle_us);
        $display("point%0d_vctrl_v = %.6f", k, vctrl_v);
        measure(k, preroll_us, window_us);
      end
      $display("model_slips = %0d", slips - start_slips);
      report_codes("end_");
    end

    if (mode == "ramp") begin
      if (!$value$plusargs("temp_end=%f", temp_end)) $fatal(1, "bench_top: +temp_end= is required");
      if (!$value$plusargs("rate=%f", rate)) $fatal(1, "bench_top: +rate= (degrees per ms) is required");
      if (!$value$plusargs("log_every=%d", log_every)) log_every = 2000;
      ramp_log = 0;
      if ($value$plusargs("ramp_log=%s", log_name)) begin
        ramp_log = $fopen(log_name, "w");
        if (ramp_log == 0) $fatal(1, "bench_top: cannot write %s", log_name);
      end
      wait_us(settle_us);
      baseline = 0.0;
      repeat (200) begin
        @(posedge ref_clk);
        baseline += phase_error_s / 200.0;
      end
      $display("start_vctrl_v = %.6f", vctrl_v);
      $display("baseline_ps = %.4f", baseline * 1e12);
      peak_error = 0.0; dac_steps = 0; amp_steps = 0; lock_drops = 0; far_cycles = 0; act_cycles = 0;
      dac_low = dac; dac_high = dac; vctrl_low = vctrl_v; vctrl_high = vctrl_v;
      start_slips = slips;
      start_cycles = ref_cycles;
      ramping = 1;
      span_ms = (temp_end - temp_start) / rate;
      ramp_cycles = int'((span_ms < 0 ? -span_ms : span_ms) * 200000.0);
      begin
        for (int k = 1; k <= ramp_cycles; k++) begin
          @(posedge ref_clk);
          if (k % 20 == 0) temp_c = temp_start + (temp_end - temp_start) * k / ramp_cycles;
          if (ramp_log != 0 && k % log_every == 0)
            $fdisplay(ramp_log, "%.6e %.4f %.6f %0d %0d %.4f %0d", $realtime * 1e-12, temp_c, vctrl_v, dac, amp,
                      phase_error_s * 1e12, lock);
        end
      end
      temp_c = temp_end;
      ramping = 0;
      if (ramp_log != 0) $fclose(ramp_log);
      $display("ramp_cycles = %0d", ref_cycles - start_cycles);
      $display("slips = %0d", slips - start_slips);
      $display("peak_phase_ps = %.4f", peak_error * 1e12);
      $display("dac_steps = %0d", dac_steps);
      $display("amp_steps = %0d", amp_steps);
      $display("lock_drops = %0d", lock_drops);
      $display("far_cycles = %0d", far_cycles);
      $display("act_cycles = %0d", act_cycles);
      $display("dac_low = %0d", dac_low);
      $display("dac_high = %0d", dac_high);
      $display("vctrl_low_v = %.6f", vctrl_low);
      $display("vctrl_high_v = %.6f", vctrl_high);
      report_codes("end_");
      if (tones > 0) begin
        bus_write(CTRL, EN | MANUAL | RELOCK);
        wait_us(settle_us);
        measure(0, preroll_us, window_us);
      end
    end

    if (trace != 0) $fclose(trace);
    $display("bench_done = 1");
    $finish;
  end

endmodule
