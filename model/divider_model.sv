// ----------------------------------------------------------------------------
// divider_model.sv    Divide-by-32 with its delay
// ----------------------------------------------------------------------------

// The divider phase y counts VCO cycles over 32 (dy/dt = f / 32). Each time y passes a whole number a
// feedback edge leaves, and it reaches the PFD div_delay_s later. Inside a sub-step the crossing is placed
// with the frequency at the sub-step's start.

`timescale 1ps/1fs

module divider_model;
  localparam real NEVER = 1.0e30;
  localparam int  DIVIDE = 32;
  localparam int  QUEUE = 16;

  real y = 0.0;
  bit  sent = 0;
  real arrival [QUEUE];
  int  head = 0, count = 0;

  function automatic void reset();
    y = 0.0;
    sent = 0;
    head = 0;
    count = 0;
  endfunction

  function automatic void push(real t);
    if (count == QUEUE) $fatal(1, "divider model: more than %0d feedback edges in flight", QUEUE);
    arrival[(head + count) % QUEUE] = t + params.div_delay_s;
    count++;
  endfunction

  // ---------------------------------------------------------------- one sub-step

  function automatic void predict(real t, real h, real f_hz);
    sent = 0;
    if (f_hz > 0.0 && y + f_hz * h / DIVIDE >= 1.0) begin
      push(t + (1.0 - y) * DIVIDE / f_hz);
      sent = 1;
    end
  endfunction

  function automatic void commit(real t_end, real cycles);
    y += cycles / DIVIDE;
    if (sent) y -= 1.0;
    else if (y >= 1.0) begin
      push(t_end);
      y -= 1.0;
    end
  endfunction

  // ---------------------------------------------------------------- arrivals at the PFD

  function automatic real next_event();
    return (count > 0) ? arrival[head] : NEVER;
  endfunction

  function automatic void pop();
    head = (head + 1) % QUEUE;
    count--;
  endfunction

  function automatic void shift(real period);
    for (int k = 0; k < count; k++) arrival[(head + k) % QUEUE] -= period;
  endfunction
endmodule
