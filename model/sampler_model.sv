// ----------------------------------------------------------------------------
// sampler_model.sv    Sampling pump and large-error comparator
// ----------------------------------------------------------------------------

// At each sampling instant (tsample_s after the reference edge) the VCO's time error e is taken, and
//   i   = isamp(e) amplitude / isamp_amp_v     sourced into vctrl for tp_s
//   far = |e| > far_s                          latched until the next sampling instant
// The pump curve spans one VCO period and is looked up by phase, so it repeats every VCO cycle.

`timescale 1ps/1fs

module sampler_model;
  localparam real NEVER = 1.0e30;

  real t_sample = NEVER, t_off = NEVER;
  bit  on = 0, far = 0;
  real i_on = 0.0, error_s = 0.0;
  int  segment = 0;

  function automatic void reset();
    t_sample = NEVER;
    t_off = NEVER;
    on = 0;
    far = 0;
    i_on = 0.0;
    error_s = 0.0;
  endfunction

  // ---------------------------------------------------------------- pump curve

  function automatic real pump_current(real theta);
    int  last = params.pump_points - 1;
    real first = params.isamp_t_s[0];
    real span = params.isamp_t_s[last] - first;
    real e = -theta * span;

    e = e - span * $floor((e - first) / span);
    if (segment > last - 1) segment = 0;
    while (segment > 0 && e < params.isamp_t_s[segment]) segment--;
    while (segment < last - 1 && e >= params.isamp_t_s[segment+1]) segment++;
    return params.isamp_a[segment] + (params.isamp_a[segment+1] - params.isamp_a[segment])
         * (e - params.isamp_t_s[segment]) / (params.isamp_t_s[segment+1] - params.isamp_t_s[segment]);
  endfunction

  // ---------------------------------------------------------------- events

  function automatic void schedule(real t);
    t_sample = t;
  endfunction

  function automatic real next_event();
    return (on && t_off < t_sample) ? t_off : t_sample;
  endfunction

  // theta is the VCO phase at the instant in cycles, wrapped to [-0.5, 0.5), so e = -theta / f
  function automatic void sample(real t, real theta, real f_hz, real amplitude, bit enabled);
    t_sample = NEVER;
    if (!enabled || f_hz <= 0.0) begin
      disable_pump();
      return;
    end
    error_s = -theta / f_hz;
    far = (error_s > params.far_s) || (error_s < -params.far_s);
    i_on = pump_current(theta) * amplitude / params.isamp_amp_v;
    on = 1;
    t_off = t + params.tp_s;
  endfunction

  function automatic void switch_off();
    on = 0;
    t_off = NEVER;
  endfunction

  function automatic void disable_pump();
    switch_off();
    far = 0;
    i_on = 0.0;
  endfunction

  function automatic real current();
    return on ? i_on : 0.0;
  endfunction

  function automatic void shift(real period);
    if (t_sample < NEVER) t_sample -= period;
    if (t_off < NEVER) t_off -= period;
  endfunction
endmodule
