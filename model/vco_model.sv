// ----------------------------------------------------------------------------
// vco_model.sv    VCO frequency and tank amplitude against codes
// ----------------------------------------------------------------------------

// f(band, vctrl, dac, amp) = f_hz[band](vctrl) + fdac_hz[band] (dac - 32) + famp_hz[band] (amp - amp_ref)
// amplitude(amp) = amp_v[amp]
// f_hz is a monotone cubic (Fritsch-Carlson) through the grid, held at its end values off the grid.
// Parameters come from the plant's params instance at the present temperature.

`timescale 1ps/1fs

module vco_model;
  localparam int MID_DAC = 32;

  int  band = 16, dac = MID_DAC, amp = 8;
  bit  running = 0;

  int  points = 0;
  int  segment = 0;
  real grid  [plant_sizes::MAX_GRID];
  real row   [plant_sizes::MAX_GRID];
  real slope [plant_sizes::MAX_GRID];
  real c1 [plant_sizes::MAX_GRID], c2 [plant_sizes::MAX_GRID], c3 [plant_sizes::MAX_GRID];

  // ---------------------------------------------------------------- tuning curve of the present codes

  function automatic void update(int new_band, int new_dac, int new_amp);
    real offset, w1, w2;
    real step [plant_sizes::MAX_GRID];

    band = new_band;
    dac = new_dac;
    amp = new_amp;
    points = params.grid_points;
    offset = params.fdac_hz[band] * (dac - MID_DAC) + params.famp_hz[band] * (amp - params.amp_ref);
    for (int k = 0; k < points; k++) begin
      grid[k] = params.vgrid_v[k];
      row[k] = params.f_hz[plant_sizes::curve_index(band, k)] + offset;
    end

    for (int k = 0; k < points - 1; k++) step[k] = (row[k+1] - row[k]) / (grid[k+1] - grid[k]);
    slope[0] = step[0];
    slope[points-1] = step[points-2];
    for (int k = 1; k < points - 1; k++) begin
      if (step[k-1] * step[k] <= 0.0) slope[k] = 0.0;
      else begin
        w1 = 2.0 * (grid[k+1] - grid[k]) + (grid[k] - grid[k-1]);
        w2 = (grid[k+1] - grid[k]) + 2.0 * (grid[k] - grid[k-1]);
        slope[k] = (w1 + w2) / (w1 / step[k-1] + w2 / step[k]);
      end
    end
    // the same cubic in powers of (vctrl - grid[k]), so that a lookup needs no division
    for (int k = 0; k < points - 1; k++) begin
      w1 = grid[k+1] - grid[k];
      c1[k] = slope[k];
      c2[k] = (3.0 * step[k] - 2.0 * slope[k] - slope[k+1]) / w1;
      c3[k] = (slope[k] + slope[k+1] - 2.0 * step[k]) / (w1 * w1);
    end
    if (segment > points - 2) segment = 0;
  endfunction

  // ---------------------------------------------------------------- frequency and amplitude

  function automatic real frequency(real vctrl);
    real x;

    if (!running) return 0.0;
    if (vctrl <= grid[0]) return row[0];
    if (vctrl >= grid[points-1]) return row[points-1];
    while (vctrl < grid[segment]) segment--;
    while (vctrl >= grid[segment+1]) segment++;

    x = vctrl - grid[segment];
    return row[segment] + x * (c1[segment] + x * (c2[segment] + x * c3[segment]));
  endfunction

  function automatic real amplitude();
    return running ? params.amp_v[amp] : 0.0;
  endfunction
endmodule
