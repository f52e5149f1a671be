// ----------------------------------------------------------------------------
// helper_model.sv    Tri-state PFD and dead-zone helper pump
// ----------------------------------------------------------------------------

// The first of the reference and feedback edges starts a pulse, the second ends it, and both flip-flops
// then stay in reset for pfd_min_s, losing any edge that arrives meanwhile. The pump drives
//   i = +I (reference first) or -I (feedback first)   from the leading edge + dz until the lagging edge
// with I, dz = isearch_a, dz_search_s (trk low) or itrack_a, dz_track_s (trk high).
// act is set whenever tracking current flows and is cleared only by clr.

`timescale 1ps/1fs

module helper_model;
  localparam real NEVER = 1.0e30;
  localparam int  IDLE = 0, UP = 1, DOWN = 2, RESET = 3;

  int  state = IDLE;
  bit  pumping = 0, act = 0;
  real t_lead = NEVER, t_on = NEVER, t_reset_end = NEVER;
  real error_s = 0.0;
  bit  enable = 0, track = 0, held = 1, clear = 0;

  function automatic void reset();
    state = IDLE;
    pumping = 0;
    act = 0;
    t_lead = NEVER;
    t_on = NEVER;
    t_reset_end = NEVER;
    error_s = 0.0;
  endfunction

  // ---------------------------------------------------------------- controls, once a reference cycle

  function automatic void control(bit new_enable, bit new_track, bit new_held, bit new_clear);
    enable = new_enable;
    track = new_track;
    held = new_held;
    clear = new_clear;
    if (held) begin
      state = IDLE;
      pumping = 0;
    end
    if (clear) act = 0;
    else if (pumping && enable && track) act = 1;
  endfunction

  // ---------------------------------------------------------------- edges

  function automatic void start(int direction, real t);
    state = direction;
    t_lead = t;
    t_on = t + (track ? params.dz_track_s : params.dz_search_s);
    pumping = 0;
  endfunction

  function automatic void finish(real t, real error);
    error_s = error;
    pumping = 0;
    state = RESET;
    t_reset_end = t + params.pfd_min_s;
  endfunction

  function automatic void reference_edge(real t);
    if (held) return;
    case (state)
      IDLE: start(UP, t);
      DOWN: finish(t, t_lead - t);
      default: ;
    endcase
  endfunction

  function automatic void feedback_edge(real t);
    if (held) return;
    case (state)
      IDLE: start(DOWN, t);
      UP:   finish(t, t - t_lead);
      default: ;
    endcase
  endfunction

  // ---------------------------------------------------------------- timed events

  function automatic real next_event();
    if (state == RESET) return t_reset_end;
    if ((state == UP || state == DOWN) && !pumping) return t_on;
    return NEVER;
  endfunction

  function automatic void fire();
    if (state == RESET) state = IDLE;
    else if (state == UP || state == DOWN) begin
      pumping = 1;
      if (enable && track && !clear) act = 1;
    end
  endfunction

  function automatic real current();
    if (!pumping || !enable) return 0.0;
    if (state == UP) return track ? params.itrack_a : params.isearch_a;
    return track ? -params.itrack_a : -params.isearch_a;
  endfunction

  function automatic void shift(real period);
    if (t_lead < NEVER) t_lead -= period;
    if (t_on < NEVER) t_on -= period;
    if (t_reset_end < NEVER) t_reset_end -= period;
  endfunction
endmodule
