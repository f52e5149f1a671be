// ----------------------------------------------------------------------------
// logic_tb.sv    Control logic closed around the real-number plant
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module logic_tb;

  // ---------------------------------------------------------------- register map and states
  localparam logic [2:0] CTRL = 3'd0, STATUS = 3'd1, BAND = 3'd2, DAC = 3'd3, AMP = 3'd4, LOLCNT = 3'd5;
  localparam logic [15:0] EN = 16'h1, MANUAL = 16'h2, RELOCK_EN = 16'h4;
  localparam int LOCK_BIT = 0, CAL_FAIL_BIT = 1, AMP_FAIL_BIT = 2, DAC_END_BIT = 3, LOL_BIT = 4;

  localparam logic [3:0] IDLE = 4'd0, START = 4'd1, SEARCH = 4'd2, AMP_CAL = 4'd3, HANDOVER = 4'd4;
  localparam logic [3:0] CLEAR = 4'd5, LOCK_WAIT = 4'd6, LOCKED = 4'd7, RELOCK = 4'd8, FAIL = 4'd9;

  localparam real LOCK_LIMIT_US  = 20.0;   // the specification's cold-start lock time
  // Within 20 mV of a window edge either reading is right: the helper's residual after a 1.8 us trial, which the
  // window coverage of adjacent codes allows for.
  localparam real EDGE_MARGIN_V  = 0.020;
  localparam real STEP_SPACING_S = 3.99e-6;
  localparam real PS             = 1.0e-12;

  // ---------------------------------------------------------------- loop
  logic [4:0]  band;
  logic [5:0]  dac;
  logic [3:0]  amp;
  logic        ss_en, fll_en, trk, pre, pfd_rst, clr, pd, det_en, lock;
  logic        ref_clk, clk, hi, lo, far, act, ahi, alo;
  real         temp_c, ref_shift_s;
  real         vctrl_v, phase_error_s, f_vco_hz, amplitude_v, fbk_error_s;
  int          ref_cycles, slips;

  logic        rst_n;
  logic [2:0]  paddr;
  logic        psel, penable, pwrite;
  logic [15:0] pwdata, prdata;

  coatrap_plant plant (.*);
  coatrap_ctrl  dut (.*);

  // The bench keeps its own copy of the parameters and a VCO model to work out what each decision should be
  plant_params params ();
  vco_model    probe ();

  // ---------------------------------------------------------------- bookkeeping
  int    failures = 0, cases = 0, case_failures = 0, cal_fail_flagged = 0;
  string case_name = "";
  string folder;

  function automatic void check(bit ok, string what);
    if (!ok) begin
      failures++;
      case_failures++;
      $display("  miss  %-26s %s (at %.3f us)", case_name, what, $realtime * 1.0e-6);
    end
  endfunction

  function automatic string path(string name);
    return (name == "") ? "" : {folder, "/", name, ".txt"};
  endfunction

  task automatic begin_case(string name, string file0, string file1 = "", real temp = 27.0);
    case_name = name;
    case_failures = 0;
    cases++;
    restart(file0, file1, temp);
  endtask

  // logic in reset, plant reloaded and unpowered, then reset released
  task automatic restart(string file0, string file1, real temp);
    rst_n = 1'b0;
    {psel, penable, pwrite} = 3'b000;
    paddr = 3'd0;
    pwdata = 16'd0;
    temp_c = temp;
    temp_rate = 0.0;
    ref_shift_s = 0.0;
    edge_sign = 0.0;
    rail_trials = 1'b0;
    plant.file0 = path(file0);
    plant.file1 = path(file1);
    plant.reload = 1'b1;
    bench_reload = 1'b1;
    wait (!plant.reload && !bench_reload);
    live_codes = '1;
    clear_monitors();
    repeat (4) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge clk);
  endtask

  task automatic end_case();
    $display("case %-28s %s  failed checks %0d", case_name, (case_failures == 0) ? "pass" : "MISS", case_failures);
  endtask

  // ---------------------------------------------------------------- bus
  task automatic bus_write(logic [2:0] address, logic [15:0] data);
    @(posedge clk);
    #1;
    paddr = address;
    pwdata = data;
    pwrite = 1'b1;
    psel = 1'b1;
    penable = 1'b0;
    @(posedge clk);
    #1 penable = 1'b1;
    @(posedge clk);
    #1;
    {psel, penable, pwrite} = 3'b000;
  endtask

  task automatic bus_read(logic [2:0] address, output logic [15:0] data);
    @(posedge clk);
    #1;
    paddr = address;
    pwrite = 1'b0;
    psel = 1'b1;
    penable = 1'b0;
    @(posedge clk);
    #1 penable = 1'b1;
    #1 data = prdata;
    @(posedge clk);
    #1;
    {psel, penable} = 2'b00;
  endtask

  // ---------------------------------------------------------------- waits, bounded by simulated time
  task automatic run_us(real us);
    #(us * 1.0e6);
  endtask

  // lock trails a CTRL write by three clocks (register, state, output register)
  task automatic wait_lock(real limit_us, output bit reached);
    realtime stop = $realtime + limit_us * 1.0e6;
    repeat (3) @(posedge clk);
    while (!lock && $realtime < stop) @(posedge clk);
    reached = lock;
  endtask

  task automatic wait_state(logic [3:0] wanted, real limit_us, output bit reached);
    realtime stop = $realtime + limit_us * 1.0e6;
    while (dut.state != wanted && $realtime < stop) @(posedge clk);
    reached = (dut.state == wanted);
  endtask

  // ---------------------------------------------------------------- slow stimuli
  real temp_rate = 0.0, temp_target = 27.0;

  // temperature ramp in degrees C per microsecond, applied every clock of two reference periods
  task automatic ramp_temp(real target, real rate_per_us);
    temp_target = target;
    temp_rate = (target > temp_c) ? rate_per_us : -rate_per_us;
  endtask

  // At handover entry the helper is set at one edge of its search dead zone, with the sampler's lock crossing
  // PULL_S further out. A reference step places the VCO crossings PULL_S from the sampling instant, and the
  // divider's phase is moved so that the feedback edge lies exactly at the edge; the sampler never sees the
  // divider, and the helper sees no current in its dead zone.
  localparam real PULL_S = 70.0e-12;
  real edge_sign = 0.0;
  real edge_step_s, edge_move_s;

  always @(posedge clk) begin
    if (edge_sign != 0.0 && dut.state == HANDOVER) begin
      edge_step_s = phase_error_s - params.tsample_s + edge_sign * PULL_S;
      edge_step_s = edge_step_s - $floor(edge_step_s * f_vco_hz + 0.5) / f_vco_hz;
      ref_shift_s = ref_shift_s + edge_step_s;
      edge_move_s = edge_sign * params.dz_search_s - (fbk_error_s - edge_step_s);
      plant.divider.y = plant.divider.y - edge_move_s * f_vco_hz / 32.0;
      edge_sign = 0.0;
    end
  end

  always @(posedge clk) begin
    if (temp_rate != 0.0) begin
      temp_c = temp_c + temp_rate * 2.0e6 / params.fref_hz;
      if ((temp_rate > 0.0 && temp_c >= temp_target) || (temp_rate < 0.0 && temp_c <= temp_target)) begin
        temp_c = temp_target;
        temp_rate = 0.0;
      end
    end
  end

  // ---------------------------------------------------------------- what the loop should do
  // Each of the bench's own parameter functions is called from one place, because Verilator copies a
  // function into every place that calls it.
  bit  bench_reload = 1'b0;
  real live_settled = 0.0;

  always @(posedge bench_reload) begin
    params.read(plant.file0, plant.file1, "");
    params.interpolate(temp_c);
    bench_reload = 1'b0;
  end

  logic [14:0] live_codes = '1;
  real         live_temp_c = -1.0e9;

  always @(posedge clk) begin
    if (params.files > 0 && temp_c != params.temp_c) params.interpolate(temp_c);
    if (params.files > 0 && ({band, dac, amp} != live_codes || temp_c != live_temp_c)) begin
      live_settled = settled_vctrl(band, dac, amp);
      live_codes = {band, dac, amp};
      live_temp_c = temp_c;
    end
  end

  // vctrl at which the helper settles with this code, beyond the rails as +-9 V
  function automatic real settled_vctrl(int code, int dac_code, int amp_code);
    real target, low, high, middle;

    params.interpolate_band(code);
    probe.running = 1'b1;
    probe.update(code, dac_code, amp_code);
    target = 32.0 * params.fref_hz;
    low = 0.0;
    high = 1.5 * params.vhi_v;
    if (probe.frequency(high) < target) return 9.0;
    if (probe.frequency(low) > target) return -9.0;
    for (int k = 0; k < 40; k++) begin
      middle = 0.5 * (low + high);
      if (probe.frequency(middle) < target) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic bit in_window(real v);
    return logic_checks::between(v, params.vlo_v, params.vhi_v);
  endfunction

  // ---------------------------------------------------------------- monitors
  int      decisions, wrong_decisions, trials;
  bit      rail_trials, rail_high;
  realtime entered [16];
  int      visits [16];
  logic [3:0] last_state;
  int      lock_drops, dac_steps, amp_steps, bad_steps;
  realtime last_dac_step, last_amp_step;
  logic [5:0] last_dac;
  logic [3:0] last_amp;
  real     vctrl_low, vctrl_high, last_vctrl, last_amplitude;

  function automatic void clear_monitors();
    decisions = 0;
    worst_residual = 0.0;
    wrong_decisions = 0;
    trials = 0;
    lock_drops = 0;
    dac_steps = 0;
    amp_steps = 0;
    bad_steps = 0;
    last_dac_step = -1.0e12;
    last_amp_step = -1.0e12;
    for (int k = 0; k < 16; k++) begin
      entered[k] = -1.0;
      visits[k] = 0;
    end
    last_state = IDLE;
    last_dac = 6'd32;
    last_amp = 4'd8;
    vctrl_low = 9.0;
    vctrl_high = -9.0;
  endfunction

  // every band decision against the settled vctrl of the code under trial, and the largest distance of vctrl
  // from where it settles at a decision whose settled vctrl lies within 50 mV of the window
  real decision_v, worst_residual;

  always @(posedge clk) begin
    if (rst_n && dut.band_enable && dut.u_band.phase == 2'd2 && dut.u_band.count == 8'd0) begin
      decision_v = settled_vctrl(dut.u_band.code, dut.dac, dut.amp);
      decisions++;
      if (logic_checks::between(decision_v, params.vlo_v - 0.05, params.vhi_v + 0.05))
        worst_residual = logic_checks::larger(worst_residual, (vctrl_v > decision_v) ? vctrl_v - decision_v : decision_v - vctrl_v);
      if (!logic_checks::reading_right(decision_v, dut.hi_s, dut.lo_s, params.vlo_v, params.vhi_v, EDGE_MARGIN_V)) begin
        wrong_decisions++;
        check(0, $sformatf("code %0d read hi %0d lo %0d, settled vctrl %.3f V, vctrl now %.3f V", dut.u_band.code,
                           dut.hi_s, dut.lo_s, decision_v, vctrl_v));
      end

      // the next trial, if there is one, then starts from a railed filter, at either rail in turn
      if (rail_trials && (dut.hi_s || dut.lo_s) && !dut.u_band.extra) begin
        rail_high = !rail_high;
        plant.filter.set_state(rail_high ? 1.5 * params.vhi_v : 0.0, rail_high ? 1.5 * params.vhi_v : 0.0);
      end
    end
  end

  always @(posedge clk) if (rst_n && dut.u_band.load) trials++;

  // state entries, lock drops and code steps in lock
  always @(posedge clk) begin
    if (rst_n) begin
      if (dut.state != last_state) begin
        entered[dut.state] = $realtime;
        visits[dut.state]++;
        if (last_state == LOCKED) lock_drops++;
      end
      last_state = dut.state;

      if (dut.state == LOCKED) begin
        vctrl_low = logic_checks::smaller(vctrl_low, vctrl_v);
        vctrl_high = logic_checks::larger(vctrl_high, vctrl_v);
      end

      if (dac != last_dac && (dut.state == LOCKED || dut.state == LOCK_WAIT) && !dut.manual) begin
        dac_steps++;
        if (!logic_checks::dac_step_right(last_dac, dac, last_vctrl, params.vlo_v, params.vhi_v, 0.005,
                                          ($realtime - last_dac_step) * PS, STEP_SPACING_S)) begin
          bad_steps++;
          check(0, $sformatf("DAC %0d to %0d with vctrl %.3f V, %.2f us after the last step", last_dac, dac,
                             last_vctrl, ($realtime - last_dac_step) * 1.0e-6));
        end
        last_dac_step = $realtime;
      end
      last_dac = dac;

      if (amp != last_amp && (dut.state == LOCKED || dut.state == LOCK_WAIT) && !dut.manual) begin
        amp_steps++;
        if (!logic_checks::amp_step_right(last_amp, amp, last_amplitude, params.alo_v, params.ahi_v, 0.001,
                                          ($realtime - last_amp_step) * PS, STEP_SPACING_S)) begin
          bad_steps++;
          check(0, $sformatf("amp %0d to %0d with amplitude %.4f V, %.2f us after the last step", last_amp, amp,
                             last_amplitude, ($realtime - last_amp_step) * 1.0e-6));
        end
        last_amp_step = $realtime;
      end
      last_amp = amp;
      last_vctrl = vctrl_v;
      last_amplitude = amplitude_v;
    end
  end

  // ---------------------------------------------------------------- common steps
  // Enables the loop and waits for lock; returns the lock time from the enabling write, or -1
  task automatic cold_start(logic [15:0] ctrl, output real lock_us);
    bit      reached;
    realtime t0;

    check(pd && !fll_en && !ss_en, "pd low or a loop enabled before CTRL.en");
    bus_write(CTRL, ctrl);
    t0 = $realtime;
    wait_lock(40.0, reached);
    lock_us = reached ? ($realtime - t0) * 1.0e-6 : -1.0;
  endtask

  // lock held for the time given, and the last 16 reference cycles within 2 ps
  task automatic check_steady(real us);
    int  slips_before = slips;
    int  drops_before = lock_drops;
    real low = 1.0, high = -1.0;
    bit  flags = 0;

    for (int k = 0; k < int'(us * 1.0e-6 * params.fref_hz); k++) begin
      @(posedge ref_clk);
      flags |= act || far || !lock;
      if (k >= int'(us * 1.0e-6 * params.fref_hz) - 16) begin
        low = logic_checks::smaller(low, phase_error_s);
        high = logic_checks::larger(high, phase_error_s);
      end
    end
    check(!flags, "act, far or a lock drop while locked");
    check(slips == slips_before, $sformatf("%0d cycle slips while locked", slips - slips_before));
    check(lock_drops == drops_before, "lock dropped");
    check(high - low < 2.0 * PS, $sformatf("phase error spans %.3f ps over 16 cycles", (high - low) / PS));
  endtask

  task automatic check_code_settled(string what);
    @(posedge clk);
    @(posedge clk);
    check(logic_checks::between(live_settled, params.vlo_v - EDGE_MARGIN_V, params.vhi_v + EDGE_MARGIN_V),
          $sformatf("%s: band %0d settles at %.3f V, outside the window", what, band, live_settled));
  endtask

  // ---------------------------------------------------------------- cases: start-up and band search

  task automatic case_cold_start();
    real         lock_us;
    logic [15:0] data;

    begin_case("cold_start", "nominal");
    rail_trials = 1'b1;
    cold_start(EN | RELOCK_EN, lock_us);
    check(lock_us > 0.0 && lock_us <= LOCK_LIMIT_US, $sformatf("lock after %.2f us", lock_us));
    check(decisions >= 1 && wrong_decisions == 0, "band decisions");
    check_code_settled("lock code");
    bus_read(STATUS, data);
    check(data == 16'h0701, $sformatf("STATUS 0x%04h in lock", data));
    check(amplitude_v >= params.alo_v && amplitude_v <= params.ahi_v, "amplitude outside the detector window");
    check_steady(10.0);

    $display("  cold start (model, nominal parameters, run logic_tb cold_start):");
    $display("    bias and VCO start      %6.2f us", (entered[SEARCH] - entered[START]) * 1.0e-6);
    $display("    band search, %0d trials  %6.2f us", trials, (entered[AMP_CAL] - entered[SEARCH]) * 1.0e-6);
    $display("    amplitude calibration   %6.2f us", (entered[HANDOVER] - entered[AMP_CAL]) * 1.0e-6);
    $display("    sampling-path settling  %6.2f us", (entered[CLEAR] - entered[HANDOVER]) * 1.0e-6);
    $display("    act clear, lock detect  %6.2f us", (entered[LOCKED] - entered[CLEAR]) * 1.0e-6);
    $display("    lock from CTRL write    %6.2f us (band %0d, DAC %0d, amp %0d)", lock_us, band, dac, amp);
    end_case();
  endtask

  task automatic case_out_of_range(string name, string file, logic [4:0] end_code);
    real         lock_us;
    bit          reached;
    logic [15:0] data;

    begin_case(name, file);
    cold_start(EN | RELOCK_EN, lock_us);
    check(lock_us < 0.0, "lock declared with the reference outside the bank");
    bus_read(STATUS, data);
    check(data[CAL_FAIL_BIT], "cal_fail not set");
    if (data[CAL_FAIL_BIT]) cal_fail_flagged = 1;
    check(dut.state == FAIL && fll_en && !ss_en && !trk && !pre && !pfd_rst, "loop not left on the helper");
    check(band == end_code, $sformatf("band %0d, expected %0d", band, end_code));
    check(decisions == ((end_code == 5'd0) ? 6 : 5) && wrong_decisions == 0,
          $sformatf("%0d decisions, %0d wrong", decisions, wrong_decisions));
    run_us(10.0);
    check(!lock && dut.state == FAIL, "left the failed state");
    end_case();
  endtask

  // The 6.4 GHz point at 16 positions across one code step, every trial started from a rail
  task automatic case_positions(string variant, int code);
    real worst = 0.0, residual = 0.0, lock_us;
    int  failed_before;

    begin_case($sformatf("positions_%s_%0d", variant, code), $sformatf("%s_%0d_00", variant, code));
    for (int step = 0; step < 16; step++) begin
      string file = $sformatf("%s_%0d_%02d", variant, code, step);
      failed_before = case_failures;
      restart(file, "", 27.0);
      rail_trials = 1'b1;
      cold_start(EN | RELOCK_EN, lock_us);
      check(lock_us > 0.0 && lock_us <= LOCK_LIMIT_US, $sformatf("position %0d: lock after %.2f us", step, lock_us));
      check(!dut.cal_fail, $sformatf("position %0d: cal_fail", step));
      check(decisions >= 1 && wrong_decisions == 0, $sformatf("position %0d: band decisions", step));
      check_code_settled($sformatf("position %0d", step));
      worst = logic_checks::larger(worst, lock_us);
      residual = logic_checks::larger(residual, worst_residual);
      if (case_failures != failed_before) $display("  position %0d of %s code %0d: band %0d", step, variant, code, band);
    end
    $display("  %s across code %0d to %0d: slowest lock %.2f us, largest helper residual near the window %.1f mV", variant,
             code, code + 1, worst, residual * 1.0e3);
    end_case();
  endtask

  // ---------------------------------------------------------------- cases: handover and relock

  // Handover from one edge of the 60 ps search dead zone, with the sampler pulling 70 ps further out
  task automatic case_handover(string name, real sign);
    real  lock_us, before_ps, after_ps;
    bit   reached, act_seen;

    begin_case(name, "handover");
    edge_sign = sign;
    bus_write(CTRL, EN | RELOCK_EN);
    wait_state(HANDOVER, 30.0, reached);
    repeat (3) @(posedge ref_clk);
    before_ps = fbk_error_s / PS;
    check(reached && sign * before_ps > 55.0 && sign * before_ps < 65.0,
          $sformatf("feedback error %.1f ps at handover, not at the dead-zone edge", before_ps));
    wait_state(CLEAR, 2.0, reached);
    after_ps = fbk_error_s / PS;
    check(sign * after_ps > 120.0 && sign * after_ps < params.dz_track_s / PS,
          $sformatf("feedback error %.1f ps after handover", after_ps));
    wait_lock(5.0, reached);
    check(reached, "lock not declared after handover");
    act_seen = 0;
    for (int k = 0; k < 500; k++) begin
      @(posedge clk);
      act_seen |= act;
    end
    check(!act_seen && lock && dut.state == LOCKED && lock_drops == 0, "act set or lock lost after handover");
    $display("  %s: feedback error %.1f ps before handover, %.1f ps after", name, before_ps, after_ps);
    end_case();
  endtask

  // A 1.5 ns reference step leaves the feedback edge far outside the tracking dead zone
  task automatic case_relock_step(bit relock);
    real         lock_us, fbk_ps;
    bit          reached;
    logic [15:0] data;
    logic [4:0]  code;

    begin_case(relock ? "relock_after_phase_step" : "phase_step_without_relock", "nominal");
    cold_start(relock ? (EN | RELOCK_EN) : EN, lock_us);
    check(lock_us > 0.0, "no first lock");
    run_us(2.0);
    code = band;
    for (int k = 0; k < 16; k++) visits[k] = 0;
    ref_shift_s = 1.5e-9;
    for (int k = 0; k < 2000 && lock; k++) @(posedge clk);
    check(!lock, "lock kept through a 1.5 ns step");
    bus_read(STATUS, data);
    check(data[LOL_BIT], "lol not set");
    if (relock) begin
      wait_lock(10.0, reached);
      check(reached, "no relock within 10 us");
      check(visits[RELOCK] == 1 && visits[SEARCH] == 0 && band == code, "relock went through band search");
      run_us(1.0);
      fbk_ps = fbk_error_s / PS;
      check(fbk_ps < params.dz_track_s / PS && fbk_ps > -params.dz_track_s / PS,
            $sformatf("feedback error %.1f ps after relock", fbk_ps));
      check_steady(10.0);
      $display("  relock: feedback error %.1f ps, band %0d kept", fbk_ps, band);
    end else begin
      run_us(20.0);
      check(!lock && visits[RELOCK] == 0 && visits[SEARCH] == 0 && trk && ss_en, "relock without relock_en");
      $display("  without relock_en: lock %0d after 20 us, act %0d, feedback error %.1f ps", lock, act, fbk_error_s / PS);
    end
    bus_read(LOLCNT, data);
    check(data == 16'd1, $sformatf("LOLCNT %0d after one loss of lock", data));
    end_case();
  endtask

  // A 130 MHz drop takes vctrl out of the window, so relock searches the bank again, for a faster code
  task automatic case_relock_search();
    real         lock_us;
    bit          reached;
    logic [4:0]  code;
    logic [15:0] data;

    begin_case("relock_with_band_search", "restart_0", "restart_110", 0.0);
    cold_start(EN | RELOCK_EN, lock_us);
    check(lock_us > 0.0, "no first lock");
    run_us(2.0);
    code = band;
    for (int k = 0; k < 16; k++) visits[k] = 0;
    temp_c = 110.0;
    wait_state(RELOCK, 5.0, reached);
    check(reached, "no relock after the step");
    wait_lock(25.0, reached);
    check(reached, "no lock after the new search");
    check(visits[SEARCH] == 1 && band < code, $sformatf("band %0d to %0d", code, band));
    check_code_settled("new code");
    bus_read(STATUS, data);
    check(data[LOL_BIT] && !data[CAL_FAIL_BIT], $sformatf("STATUS 0x%04h", data));
    check_steady(5.0);
    $display("  band %0d to %0d after the step", code, band);
    end_case();
  endtask

  // ---------------------------------------------------------------- cases: drift and amplitude tracking

  task automatic case_drift(string name, real from_c, real to_c, logic [5:0] end_code);
    real         lock_us, outside;
    bit          reached;
    logic [15:0] data;
    int          drops;

    begin_case(name, "drift_0", "drift_110", from_c);
    cold_start(EN | RELOCK_EN, lock_us);
    check(lock_us > 0.0, "no lock");
    drops = lock_drops;
    vctrl_low = 9.0;
    vctrl_high = -9.0;
    ramp_temp(to_c, 0.1);
    while (temp_rate != 0.0 && !dut.dac_end) @(posedge clk);
    outside = (end_code == 6'd63) ? vctrl_high - params.vhi_v : params.vlo_v - vctrl_low;
    check(outside < 0.03, $sformatf("vctrl %.3f V beyond the window edge while the DAC tracked", outside));
    temp_rate = 0.0;
    run_us(20.0);
    bus_read(STATUS, data);
    check(dac == end_code && data[DAC_END_BIT], $sformatf("DAC %0d, dac_end %0d", dac, data[DAC_END_BIT]));
    check(dac_steps >= 31 && bad_steps == 0, $sformatf("%0d DAC steps, %0d wrong", dac_steps, bad_steps));
    check(lock && lock_drops == drops && !data[LOL_BIT], "lock lost while tracking");
    $display("  %s: %0d DAC steps to %0d by %.1f C, vctrl %.3f to %.3f V", name, dac_steps, dac, temp_c, vctrl_low, vctrl_high);
    end_case();
  endtask

  task automatic case_amp_cal(string name, string file, bit expect_fail);
    real         lock_us;
    logic [15:0] data;
    bit          exists = 0;

    begin_case(name, file);
    for (int code = 0; code < 16; code++)
      if (params.amp_v[code] > params.alo_v && params.amp_v[code] < params.ahi_v) exists = 1;
    check(exists != expect_fail, "parameter file does not make the intended case");
    cold_start(EN | RELOCK_EN, lock_us);
    check(lock_us > 0.0 && lock_us <= LOCK_LIMIT_US, $sformatf("lock after %.2f us", lock_us));
    bus_read(STATUS, data);
    check(data[AMP_FAIL_BIT] == expect_fail, $sformatf("amp_fail %0d", data[AMP_FAIL_BIT]));
    if (expect_fail) check(amp == ((params.amp_v[15] < params.alo_v) ? 4'd15 : 4'd0), $sformatf("amp %0d left", amp));
    else check(params.amp_v[amp] > params.alo_v && params.amp_v[amp] < params.ahi_v,
               $sformatf("amp %0d gives %.3f V", amp, params.amp_v[amp]));
    $display("  %s: amp %0d, %.3f V, amp_fail %0d", name, amp, amplitude_v, data[AMP_FAIL_BIT]);
    end_case();
  endtask

  task automatic case_amp_tracking();
    real         lock_us;
    int          drops, up_steps;
    logic [15:0] data;

    begin_case("amplitude_tracking", "amptrack_0", "amptrack_110", 27.0);
    cold_start(EN | RELOCK_EN, lock_us);
    check(lock_us > 0.0, "no lock");
    drops = lock_drops;
    ramp_temp(110.0, 0.5);
    while (temp_rate != 0.0) @(posedge clk);
    run_us(30.0);
    up_steps = amp_steps;
    check(amp_steps >= 3 && ahi == 1'b0 && alo == 1'b0, $sformatf("%0d steps up, amplitude %.3f V", amp_steps, amplitude_v));
    ramp_temp(0.0, 0.5);
    while (temp_rate != 0.0) @(posedge clk);
    run_us(30.0);
    check(amp_steps - up_steps >= 3 && !ahi && !alo, $sformatf("%0d steps down, amplitude %.3f V", amp_steps - up_steps, amplitude_v));
    check(bad_steps == 0, $sformatf("%0d wrong amp steps", bad_steps));
    bus_read(STATUS, data);
    check(lock && lock_drops == drops && !data[LOL_BIT], "lock lost while tracking");
    $display("  amplitude tracking: %0d steps up, %0d down, amp %0d at %.1f C", up_steps, amp_steps - up_steps, amp, temp_c);
    end_case();
  endtask

  // ---------------------------------------------------------------- cases: registers

  task automatic expect_read(logic [2:0] address, logic [15:0] wanted, string what);
    logic [15:0] data;
    bus_read(address, data);
    check(data == wanted, $sformatf("%s: read 0x%04h, expected 0x%04h", what, data, wanted));
  endtask

  task automatic case_registers();
    begin_case("register_access", "nominal");

    // reset values
    expect_read(CTRL,   16'h0000, "CTRL reset");
    expect_read(STATUS, 16'h0000, "STATUS reset");
    expect_read(BAND,   16'd16,   "BAND reset");
    expect_read(DAC,    16'd32,   "DAC reset");
    expect_read(AMP,    16'd8,    "AMP reset");
    expect_read(LOLCNT, 16'h0000, "LOLCNT reset");
    expect_read(3'd6,   16'h0000, "address 6");
    expect_read(3'd7,   16'h0000, "address 7");
    check(pd && !fll_en && !ss_en && !trk && pfd_rst && !det_en && band == 5'd16 && dac == 6'd32 && amp == 4'd8,
          "outputs after reset");

    // codes ignore writes outside manual
    bus_write(BAND, 16'd5);
    bus_write(DAC, 16'd7);
    bus_write(AMP, 16'd3);
    expect_read(BAND, 16'd16, "BAND write outside manual");
    expect_read(DAC,  16'd32, "DAC write outside manual");
    expect_read(AMP,  16'd8,  "AMP write outside manual");

    // CTRL holds three bits; STATUS and LOLCNT are read-only
    bus_write(CTRL, 16'hfff8);
    expect_read(CTRL, 16'h0000, "CTRL unused bits");
    bus_write(CTRL, MANUAL | RELOCK_EN);
    expect_read(CTRL, MANUAL | RELOCK_EN, "CTRL write");
    bus_write(STATUS, 16'hffef);
    expect_read(STATUS, 16'h0000, "STATUS write");

    // codes follow writes in manual, masked to their widths
    bus_write(BAND, 16'hffe5);
    bus_write(DAC, 16'hffc9);
    bus_write(AMP, 16'hfff3);
    expect_read(BAND, 16'd5, "BAND in manual");
    expect_read(DAC,  16'd9, "DAC in manual");
    expect_read(AMP,  16'd3, "AMP in manual");
    check(band == 5'd5 && dac == 6'd9 && amp == 4'd3, "codes do not follow the registers in manual");
    check(pd, "pd low without en");
    bus_write(CTRL, 16'h0000);
    end_case();
  endtask

  // Enter manual while locked, write a code, lose lock, clear the flags, leave manual
  task automatic case_manual();
    real         lock_us;
    bit          reached, jumped;
    logic [15:0] data;
    logic [4:0]  code_band;
    logic [5:0]  code_dac;
    logic [3:0]  code_amp;

    begin_case("manual_mode", "drift_0", "drift_110", 0.0);
    cold_start(EN | RELOCK_EN, lock_us);
    check(lock_us > 0.0, "no lock");
    run_us(2.0);
    {code_band, code_dac, code_amp} = {band, dac, amp};
    expect_read(BAND, 16'(code_band), "BAND follows the live code");
    expect_read(DAC,  16'(code_dac),  "DAC follows the live code");
    expect_read(AMP,  16'(code_amp),  "AMP follows the live code");

    // entering manual changes nothing
    bus_write(CTRL, EN | MANUAL | RELOCK_EN);
    jumped = 0;
    for (int k = 0; k < 500; k++) begin
      @(posedge clk);
      jumped |= {band, dac, amp} != {code_band, code_dac, code_amp} || !lock || !ss_en || !trk;
    end
    check(!jumped, "code jump or lock drop on entering manual");
    check(dut.state == LOCKED, "sequencer left lock on entering manual");

    // a DAC write moves the code and the loop follows
    bus_write(DAC, 16'(code_dac + 6'd2));
    run_us(2.0);
    check(dac == code_dac + 6'd2 && lock, "DAC write in manual");

    // no drift tracking in manual: warm until vctrl leaves the window, then hold
    ramp_temp(110.0, 0.2);
    while (temp_rate != 0.0 && !dut.hi_s) @(posedge clk);
    temp_rate = 0.0;
    run_us(12.0);
    check(dut.hi_s && lock && dac == code_dac + 6'd2, $sformatf("hi %0d, lock %0d, DAC %0d in manual", dut.hi_s, lock, dac));

    // loss of lock only sets lol and counts
    for (int k = 0; k < 16; k++) visits[k] = 0;
    ref_shift_s = 1.5e-9;
    run_us(10.0);
    bus_read(STATUS, data);
    check(data[LOL_BIT], "lol not set in manual");
    check(visits[RELOCK] == 0 && visits[SEARCH] == 0 && band == code_band && trk && ss_en, "relock or search in manual");
    expect_read(LOLCNT, 16'd1, "LOLCNT in manual");

    // lol clears on a one, LOLCNT on any write
    bus_write(STATUS, 16'hffef);
    bus_read(STATUS, data);
    check(data[LOL_BIT], "lol cleared by writing zero");
    bus_write(STATUS, 16'h0010);
    bus_read(STATUS, data);
    check(!data[LOL_BIT], "lol not cleared by writing one");
    bus_write(LOLCNT, 16'h0000);
    expect_read(LOLCNT, 16'd0, "LOLCNT after a write");

    // leaving manual restarts from reset and locks again
    ref_shift_s = 0.0;
    for (int k = 0; k < 16; k++) visits[k] = 0;
    bus_write(CTRL, EN | RELOCK_EN);
    wait_lock(25.0, reached);
    check(visits[START] == 1 && visits[SEARCH] == 1,
          $sformatf("leaving manual: START %0d, SEARCH %0d, RELOCK %0d times", visits[START], visits[SEARCH], visits[RELOCK]));
    check(reached, "no lock after leaving manual");
    check_code_settled("lock code after manual");
    end_case();
  endtask

  // 300 losses of lock in manual. Each is a 20 ns reference step of six VCO periods, which the sampler
  // does not see and the helper answers with tracking current.
  task automatic case_lolcnt_saturation();
    real         lock_us;
    bit          reached;
    logic [15:0] data;
    int          losses = 0;

    begin_case("lolcnt_saturation", "nominal");
    cold_start(EN | RELOCK_EN, lock_us);
    check(lock_us > 0.0, "no lock");
    bus_write(CTRL, EN | MANUAL | RELOCK_EN);
    for (int k = 0; k < 300; k++) begin
      ref_shift_s = 6.0 / (32.0 * params.fref_hz);
      repeat (4) @(posedge ref_clk);
      ref_shift_s = 0.0;
      for (int m = 0; m < 400 && lock; m++) @(posedge clk);
      if (!lock) losses++;
      wait_lock(10.0, reached);
    end
    bus_read(LOLCNT, data);
    check(losses >= 256 && data == 16'd255, $sformatf("LOLCNT %0d after %0d losses", data, losses));
    $display("  LOLCNT reads %0d after %0d losses of lock", data, losses);
    end_case();
  endtask

  // ---------------------------------------------------------------- run
  string only;

  function automatic bit wanted(string name);
    return only == "" || (only.len() <= name.len() && name.substr(0, only.len() - 1) == only);
  endfunction

  initial begin
    if (!$value$plusargs("paramdir=%s", folder)) $fatal(1, "logic_tb: give +paramdir=FOLDER");
    rst_n = 1'b0;
    temp_c = 27.0;
    ref_shift_s = 0.0;
    #1;

    // +case=NAME runs the cases whose names start with NAME, while debugging
    if (!$value$plusargs("case=%s", only)) only = "";
    if (wanted("register_access"))         case_registers();
    if (wanted("cold_start"))              case_cold_start();
    if (wanted("reference_above_bank"))    case_out_of_range("reference_above_bank", "ref_high", 5'd0);
    if (wanted("reference_below_bank"))    case_out_of_range("reference_below_bank", "ref_low", 5'd31);
    if (wanted("positions_kvco110_15"))    case_positions("kvco110", 15);
    if (wanted("positions_kvco110_8"))     case_positions("kvco110", 8);
    if (wanted("positions_kvco140_15"))    case_positions("kvco140", 15);
    if (wanted("positions_kvco140_8"))     case_positions("kvco140", 8);
    if (wanted("positions_slow_15"))       case_positions("slow", 15);
    if (wanted("positions_slow_8"))        case_positions("slow", 8);
    if (wanted("handover_plus_edge"))      case_handover("handover_plus_edge", 1.0);
    if (wanted("handover_minus_edge"))     case_handover("handover_minus_edge", -1.0);
    if (wanted("relock_after_phase_step")) case_relock_step(1'b1);
    if (wanted("phase_step_without"))      case_relock_step(1'b0);
    if (wanted("relock_with_band_search")) case_relock_search();
    if (wanted("drift_up"))                case_drift("drift_up_to_dac_end", 0.0, 110.0, 6'd63);
    if (wanted("drift_down"))              case_drift("drift_down_to_dac_end", 110.0, 0.0, 6'd0);
    if (wanted("amp_cal_low"))             case_amp_cal("amp_cal_low_tank", "amp_low", 1'b0);
    if (wanted("amp_cal_high"))            case_amp_cal("amp_cal_high_tank", "amp_high", 1'b0);
    if (wanted("amp_fail_tank_too_small")) case_amp_cal("amp_fail_tank_too_small", "amp_fail_low", 1'b1);
    if (wanted("amp_fail_tank_too_large")) case_amp_cal("amp_fail_tank_too_large", "amp_fail_high", 1'b1);
    if (wanted("amplitude_tracking"))      case_amp_tracking();
    if (wanted("manual_mode"))             case_manual();
    if (wanted("lolcnt_saturation"))       case_lolcnt_saturation();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("cal_fail_flagged = %0d", cal_fail_flagged);
    $finish(0);
  end

endmodule
