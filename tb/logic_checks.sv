// ----------------------------------------------------------------------------
// logic_checks.sv    Judgements made by the logic testbench
// ----------------------------------------------------------------------------

package logic_checks;

  // ---------------------------------------------------------------- band search
  // A window reading (hi, lo) against the vctrl v at which the helper settles; within margin of a window
  // edge either reading on that side is right.
  function automatic bit reading_right(real v, bit hi, bit lo, real vlo, real vhi, real margin);
    if (hi && lo) return 0;
    if (v > vhi + margin) return hi;
    if (v < vlo - margin) return lo;
    if (v > vlo + margin && v < vhi - margin) return !hi && !lo;
    return (v > 0.5 * (vlo + vhi)) ? !lo : !hi;
  endfunction

  function automatic bit between(real v, real low, real high);
    return v > low && v < high;
  endfunction

  // ---------------------------------------------------------------- tracking steps
  // A higher DAC code raises the frequency, so the DAC steps up only with vctrl above the window
  function automatic bit dac_step_right(int old_code, int new_code, real vctrl, real vlo, real vhi, real tolerance,
                                        real since_s, real spacing_s);
    if (since_s < spacing_s) return 0;
    if (new_code == old_code + 1) return vctrl > vhi - tolerance;
    if (new_code == old_code - 1) return vctrl < vlo + tolerance;
    return 0;
  endfunction

  // the amp code steps up only with the amplitude below alo, and down only above ahi
  function automatic bit amp_step_right(int old_code, int new_code, real amplitude, real alo, real ahi, real tolerance,
                                        real since_s, real spacing_s);
    if (since_s < spacing_s) return 0;
    if (new_code == old_code + 1) return amplitude < alo * (1.0 + tolerance);
    if (new_code == old_code - 1) return amplitude > ahi * (1.0 - tolerance);
    return 0;
  endfunction

  // ---------------------------------------------------------------- extremes
  function automatic real larger(real a, real b);
    return (a > b) ? a : b;
  endfunction

  function automatic real smaller(real a, real b);
    return (a < b) ? a : b;
  endfunction

endpackage
