// ----------------------------------------------------------------------------
// filter_model.sv    Second-order loop filter with preset
// ----------------------------------------------------------------------------

// C2 from vctrl to ground, R in series with C1 from vctrl to ground, current i into vctrl.
// The state is the charge-weighted mean voltage and the voltage across R:
//   mean = (C2 vctrl + C1 vc1) / (C1 + C2)     d mean / dt = i / (C1 + C2)
//   d    = vctrl - vc1                         d d / dt    = i / C2 - d / tau,   tau = R C1 C2 / (C1 + C2)
//   vctrl = mean + C1 / (C1 + C2) d
// so a constant current over h updates both exactly.

`timescale 1ps/1fs

module filter_model;
  real r = 1.0, c1 = 1.0, c2 = 1.0;
  real tau = 1.0, share = 0.5, per_c = 0.5, tau_per_c2 = 1.0;
  real mean = 0.0, d = 0.0;
  real step_h = -1.0, step_decay = 0.0;

  // Keeps vctrl and vc1 when the component values move
  function automatic void configure(real new_r, real new_c1, real new_c2);
    real v = vctrl();
    real v1 = v - d;

    r = new_r;
    c1 = new_c1;
    c2 = new_c2;
    tau = r * c1 * c2 / (c1 + c2);
    share = c1 / (c1 + c2);
    per_c = 1.0 / (c1 + c2);
    tau_per_c2 = tau / c2;
    if (step_h > 0.0) step_decay = $exp(-step_h / tau);
    set_state(v, v1);
  endfunction

  // Sub-step length whose decay is kept
  function automatic void set_step(real h);
    step_h = h;
    step_decay = $exp(-h / tau);
  endfunction

  function automatic void set_state(real v, real v1);
    mean = (c2 * v + c1 * v1) / (c1 + c2);
    d = v - v1;
  endfunction

  function automatic void preset(real v);
    mean = v;
    d = 0.0;
  endfunction

  function automatic void advance(real i, real h);
    real decay;

    if (h <= 0.0) return;
    decay = (h == step_h) ? step_decay : $exp(-h / tau);
    mean = mean + i * h * per_c;
    d = d * decay + i * tau_per_c2 * (1.0 - decay);
  endfunction

  function automatic real vctrl();
    return mean + share * d;
  endfunction

  function automatic real vc1();
    return vctrl() - d;
  endfunction
endmodule
