// ----------------------------------------------------------------------------
// coatrap_plant.sv    Real-number Coatrap loop around the logic
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

module coatrap_plant #(
  parameter int SUBSTEPS = 20
) (
  input  logic [4:0] band,
  input  logic [5:0] dac,
  input  logic [3:0] amp,
  input  logic       ss_en,
  input  logic       fll_en,
  input  logic       trk,
  input  logic       pre,
  input  logic       pfd_rst,
  input  logic       clr,
  input  logic       pd,
  input  logic       det_en,
  output logic       ref_clk,
  output logic       clk,
  output logic       hi,
  output logic       lo,
  output logic       far,
  output logic       act,
  output logic       ahi,
  output logic       alo,
  input  real        temp_c,
  input  real        ref_shift_s,
  output real        vctrl_v,
  output real        phase_error_s,
  output real        f_vco_hz,
  output real        amplitude_v,
  output int         ref_cycles,
  output int         slips,
  output real        fbk_error_s      // feedback edge less reference edge at the PFD, last pair
);

  localparam real NEVER           = 1.0e30;
  localparam int  DIVIDE          = 32;
  localparam real TEMP_RESOLUTION = 1.0e-3;

  // Pumps lose their current over the last 0.1 V to either rail; the rail is 1.5 vhi_v because the DAC
  // string sets vhi to 2 vdd / 3.
  localparam real HEADROOM_V      = 0.1;

  localparam int  NONE = 0, REFERENCE = 1, SAMPLER = 2, DIVIDER = 3, HELPER = 4;

  plant_params  params ();
  vco_model     vco ();
  filter_model  filter ();
  sampler_model sampler ();
  helper_model  helper ();
  divider_model divider ();

  bit  loaded;
  real phase;
  real window_v, window_decay, window_step;
  real on_time, det_time;
  real last_error_s;
  bit  have_error;

  // outputs of the window just run, published at the start of the next one
  bit  next_hi, next_lo, next_far, next_act, next_ahi, next_alo;
  real next_vctrl, next_phase_error, next_f, next_amplitude, next_fbk_error;

  // ---------------------------------------------------------------- parameters and state

  // A bench changes the parameters by setting file0 to file2 and reload; they are read at the start of the
  // next reference period and the loop restarts from 0 V. load() has one caller, because Verilator copies a
  // function into every place that calls it.
  string file0 = "", file1 = "", file2 = "";
  bit    reload = 0;

  function automatic void load();
    params.read(file0, file1, file2);
    params.interpolate(temp_c);
    configure();
    filter.set_state(0.0, 0.0);
    vco.running = 0;
    sampler.reset();
    helper.reset();
    divider.reset();
    phase = 0.0;
    window_v = 0.0;
    window_step = -1.0;
    on_time = 0.0;
    det_time = 0.0;
    have_error = 0;
    {next_hi, next_lo, next_far, next_act, next_ahi, next_alo} = '0;
    next_vctrl = 0.0;
    next_phase_error = 0.0;
    next_f = 0.0;
    next_amplitude = 0.0;
    next_fbk_error = 0.0;
    loaded = 1;
  endfunction

  function automatic void configure();
    filter.configure(params.r_ohm, params.c1_f, params.c2_f);
    params.interpolate_band(band);
    vco.update(band, dac, amp);
    window_step = -1.0;
  endfunction

  function automatic real wrap(real cycles);
    return cycles - $floor(cycles + 0.5);
  endfunction

  function automatic real compliance(real i, real v);
    real room = (i > 0.0) ? 1.5 * params.vhi_v - v : v;
    if (room <= 0.0) return 0.0;
    return (room < HEADROOM_V) ? i * room * (1.0 / HEADROOM_V) : i;
  endfunction

  function automatic void charge(real h);
    if (pre) return;
    filter.advance(compliance(helper.current() + sampler.current(), filter.vctrl()), h);
  endfunction

  // ---------------------------------------------------------------- one reference period

  function automatic void run_window();
    real period, dt, f_n, reference, amplitude;
    bit  settled;
    real ta, tb, t, tn, v, fa, fb, slope, cycles, theta, error_s, per_period;
    real next_sampler, next_divider, next_helper;
    bit  reference_pending, sampling;
    int  which;

    if (params.files > 1 && (temp_c - params.temp_c >= TEMP_RESOLUTION || params.temp_c - temp_c >= TEMP_RESOLUTION)) begin
      params.interpolate(temp_c);
      configure();
    end
    if (band != vco.band || dac != vco.dac || amp != vco.amp) begin
      if (band != vco.band) params.interpolate_band(band);
      vco.update(band, dac, amp);
    end

    period = 1.0 / params.fref_hz;
    dt = period / SUBSTEPS;
    f_n = DIVIDE * params.fref_hz;
    per_period = DIVIDE * params.fref_hz;
    if (dt != window_step) begin
      window_step = dt;
      window_decay = $exp(-dt / params.win_tau_s);
      filter.set_step(dt);
    end

    // power, start-up and controls
    if (pd) on_time = 0.0;
    else if (on_time < params.vco_start_s) on_time += period;
    vco.running = !pd && on_time >= params.vco_start_s;
    sampling = ss_en && vco.running;

    // Until the detector has settled from its enable every reading is wrong: alo at or above alo_v, ahi below
    settled = det_time >= params.det_settle_s;
    if (!det_en) det_time = 0.0;
    else if (!settled) det_time += period;

    helper.control(fll_en && !pd, trk, pfd_rst || pd, clr);
    if (!sampling) sampler.disable_pump();
    amplitude = vco.amplitude();

    reference = period / 4 + ref_shift_s;
    if (reference < 0.0 || reference >= period)
      $fatal(1, "coatrap_plant: ref_shift_s %g s lies outside -T/4 to 3T/4", ref_shift_s);
    reference_pending = 1;
    sampler.schedule(reference + params.tsample_s);

    if (pre) filter.preset(params.pre_v);
    v = filter.vctrl();
    fa = vco.frequency(v);

    for (int step = 0; step < SUBSTEPS; step++) begin
      ta = step * dt;
      tb = (step == SUBSTEPS - 1) ? period : ta + dt;
      slope = fa - f_n;
      divider.predict(ta, tb - ta, fa);

      // events inside the sub-step, in time order
      t = ta;
      forever begin
        next_sampler = sampler.next_event();
        next_divider = divider.next_event();
        next_helper = helper.next_event();
        tn = NEVER;
        which = NONE;
        if (reference_pending && reference < tn) begin tn = reference;    which = REFERENCE; end
        if (next_sampler < tn)                   begin tn = next_sampler; which = SAMPLER;   end
        if (next_divider < tn)                   begin tn = next_divider; which = DIVIDER;   end
        if (next_helper < tn)                    begin tn = next_helper;  which = HELPER;    end
        if (tn >= tb) break;
        if (tn < t) tn = t;
        charge(tn - t);
        t = tn;
        theta = (which == REFERENCE || which == SAMPLER) ? wrap(per_period * t + phase + slope * (t - ta)) : 0.0;
        case (which)
          REFERENCE: begin
            reference_pending = 0;
            helper.reference_edge(t);
            if (vco.running && fa > 0.0) begin
              error_s = -theta / fa;
              if (have_error && (error_s - last_error_s > 0.5 / fa || last_error_s - error_s > 0.5 / fa)) slips++;
              last_error_s = error_s;
              have_error = 1;
              next_phase_error = error_s;
            end else begin
              have_error = 0;
              next_phase_error = 0.0;
            end
          end
          SAMPLER: begin
            if (sampler.t_sample <= t) sampler.sample(t, theta, fa, amplitude, sampling);
            else sampler.switch_off();
          end
          DIVIDER: begin
            divider.pop();
            helper.feedback_edge(t);
          end
          HELPER: helper.fire();
          default: ;
        endcase
      end
      charge(tb - t);

      // VCO phase, divider and window comparator input
      v = filter.vctrl();
      fb = vco.frequency(v);
      cycles = 0.5 * (fa + fb) * (tb - ta);
      phase += cycles - f_n * (tb - ta);
      divider.commit(tb, cycles);
      window_v = v + (window_v - v) * window_decay;
      fa = fb;
    end

    // 32 VCO cycles a reference period drop out of the relative phase
    phase = wrap(phase);
    sampler.shift(period);
    helper.shift(period);
    divider.shift(period);

    next_vctrl = v;
    next_f = fb;
    next_amplitude = amplitude;
    next_fbk_error = helper.error_s;
    next_hi = !pd && window_v > params.vhi_v;
    next_lo = !pd && window_v < params.vlo_v;
    next_far = sampling && sampler.far;
    next_act = helper.act;
    next_ahi = det_en && !pd && (settled ? amplitude > params.ahi_v : amplitude < params.alo_v);
    next_alo = det_en && !pd && (settled ? amplitude < params.alo_v : amplitude >= params.alo_v);
  endfunction

  function automatic void publish();
    hi = next_hi;
    lo = next_lo;
    far = next_far;
    act = next_act;
    ahi = next_ahi;
    alo = next_alo;
    vctrl_v = next_vctrl;
    phase_error_s = next_phase_error;
    f_vco_hz = next_f;
    amplitude_v = next_amplitude;
    fbk_error_s = next_fbk_error;
  endfunction

  // ---------------------------------------------------------------- clocks and windows

  initial begin
    real period_ps;

    loaded = 0;
    ref_cycles = 0;
    slips = 0;
    ref_clk = 0;
    clk = 0;
    {hi, lo, far, act, ahi, alo} = '0;
    vctrl_v = 0.0;
    phase_error_s = 0.0;
    f_vco_hz = 0.0;
    amplitude_v = 0.0;
    fbk_error_s = 0.0;

    if ($value$plusargs("params0=%s", file0)) begin
      void'($value$plusargs("params1=%s", file1));
      void'($value$plusargs("params2=%s", file2));
      reload = 1;
    end

    // The window runs from the reference's nominal rising edge less T/4, so the logic's new controls are
    // settled when it starts and its outputs appear when it ends.
    forever begin
      wait (reload || loaded);
      if (reload) begin
        load();
        reload = 0;
      end
      publish();
      run_window();
      ref_cycles++;
      period_ps = 1.0e12 / params.fref_hz;
      #(period_ps / 4);
      ref_clk = 1;
      clk = !clk;
      #(period_ps * params.duty);
      ref_clk = 0;
      #(period_ps * (0.75 - params.duty));
    end
  end

endmodule
