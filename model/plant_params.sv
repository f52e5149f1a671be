// ----------------------------------------------------------------------------
// plant_params.sv    Plant parameter files and temperature interpolation
// ----------------------------------------------------------------------------
`timescale 1ps/1fs

// ---------------------------------------------------------------- sizes and names

package plant_sizes;
  localparam int BANDS     = 32;
  localparam int AMP_CODES = 16;
  localparam int MAX_GRID  = 32;
  localparam int MAX_PUMP  = 256;
  localparam int MAX_FILES = 3;
  localparam int SCALARS   = 25;

  localparam int TEMP_C    =  0, FREF_HZ     =  1, DUTY        =  2, R_OHM       =  3, C1_F      =  4;
  localparam int C2_F      =  5, PRE_V       =  6, VLO_V       =  7, VHI_V       =  8, WIN_TAU_S =  9;
  localparam int AMP_REF   = 10, AHI_V       = 11, ALO_V       = 12, ISAMP_AMP_V = 13, TSAMPLE_S = 14;
  localparam int TP_S      = 15, FAR_S       = 16, DIV_DELAY_S = 17, PFD_MIN_S   = 18, ISEARCH_A = 19;
  localparam int DZ_SEARCH_S = 20, ITRACK_A  = 21, DZ_TRACK_S  = 22, VCO_START_S = 23, DET_SETTLE_S = 24;

  function automatic string scalar_name(int index);
    case (index)
      TEMP_C:      return "temp_c";
      FREF_HZ:     return "fref_hz";
      DUTY:        return "duty";
      R_OHM:       return "r_ohm";
      C1_F:        return "c1_f";
      C2_F:        return "c2_f";
      PRE_V:       return "pre_v";
      VLO_V:       return "vlo_v";
      VHI_V:       return "vhi_v";
      WIN_TAU_S:   return "win_tau_s";
      AMP_REF:     return "amp_ref";
      AHI_V:       return "ahi_v";
      ALO_V:       return "alo_v";
      ISAMP_AMP_V: return "isamp_amp_v";
      TSAMPLE_S:   return "tsample_s";
      TP_S:        return "tp_s";
      FAR_S:       return "far_s";
      DIV_DELAY_S: return "div_delay_s";
      PFD_MIN_S:   return "pfd_min_s";
      ISEARCH_A:   return "isearch_a";
      DZ_SEARCH_S: return "dz_search_s";
      ITRACK_A:    return "itrack_a";
      DZ_TRACK_S:  return "dz_track_s";
      VCO_START_S: return "vco_start_s";
      DET_SETTLE_S: return "det_settle_s";
      default:     return "";
    endcase
  endfunction

  function automatic int scalar_index(string name);
    int index = -1;
    for (int k = 0; k < SCALARS; k++) if (scalar_name(k) == name) index = k;
    return index;
  endfunction

  // f_hz[band][point] is held flat
  function automatic int curve_index(int band, int point);
    return band * MAX_GRID + point;
  endfunction
endpackage

// ---------------------------------------------------------------- reader

module plant_params;
  localparam int BANDS     = plant_sizes::BANDS;
  localparam int AMP_CODES = plant_sizes::AMP_CODES;
  localparam int MAX_GRID  = plant_sizes::MAX_GRID;
  localparam int MAX_PUMP  = plant_sizes::MAX_PUMP;
  localparam int MAX_FILES = plant_sizes::MAX_FILES;
  localparam int SCALARS   = plant_sizes::SCALARS;
  localparam int CURVE     = BANDS * MAX_GRID;

  // values at the present temperature
  real temp_c, fref_hz, duty;
  real r_ohm, c1_f, c2_f, pre_v;
  real vlo_v, vhi_v, win_tau_s;
  real amp_ref, ahi_v, alo_v;
  real isamp_amp_v, tsample_s, tp_s, far_s;
  real div_delay_s, pfd_min_s;
  real isearch_a, dz_search_s, itrack_a, dz_track_s;
  real vco_start_s, det_settle_s;

  int  grid_points = 0, pump_points = 0;
  real vgrid_v   [MAX_GRID];
  real f_hz      [CURVE];
  real fdac_hz   [BANDS];
  real famp_hz   [BANDS];
  real amp_v     [AMP_CODES];
  real isamp_t_s [MAX_PUMP];
  real isamp_a   [MAX_PUMP];

  // files as read, one block of each array per file
  int    files = 0;
  string file_name   [MAX_FILES];
  real   file_temp_c [MAX_FILES];
  real   weight      [MAX_FILES];
  real   weight_temp_c = -1.0e9;

  real   scalar_read [MAX_FILES * SCALARS];
  real   grid_read   [MAX_FILES * MAX_GRID];
  real   curve_read  [MAX_FILES * CURVE];
  real   dac_read    [MAX_FILES * BANDS];
  real   famp_read   [MAX_FILES * BANDS];
  real   amp_read    [MAX_FILES * AMP_CODES];
  real   pump_t_read [MAX_FILES * MAX_PUMP];
  real   pump_i_read [MAX_FILES * MAX_PUMP];
  int    grid_count  [MAX_FILES];
  int    pump_count  [MAX_FILES];

  // every value seen, so that a missing or repeated line stops the run
  bit    scalar_seen [MAX_FILES * SCALARS];
  bit    grid_seen   [MAX_FILES * MAX_GRID];
  bit    curve_seen  [MAX_FILES * CURVE];
  bit    dac_seen    [MAX_FILES * BANDS];
  bit    famp_seen   [MAX_FILES * BANDS];
  bit    amp_seen    [MAX_FILES * AMP_CODES];
  bit    pump_t_seen [MAX_FILES * MAX_PUMP];
  bit    pump_i_seen [MAX_FILES * MAX_PUMP];

  // words of the line being read; a fifth word marks a garbled line
  string name_word, i_word, j_word, value_word;
  int    word_count;

  // ---------------------------------------------------------------- parsing

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_integer(string text);
    int k = 0;

    if (k < text.len() && text[k] == "-") k++;
    if (k == text.len()) return 0;
    while (k < text.len() && is_digit(text[k])) k++;
    return k == text.len();
  endfunction

  // [sign] digits [. digits] [e [sign] digits], with digits on at least one side of the point
  function automatic bit is_number(string text);
    int k = 0, digits = 0;

    if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
    while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
    if (k < text.len() && text[k] == ".") begin
      k++;
      while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
    end
    if (digits == 0) return 0;
    if (k < text.len() && (text[k] == "e" || text[k] == "E")) begin
      k++;
      if (k < text.len() && (text[k] == "+" || text[k] == "-")) k++;
      digits = 0;
      while (k < text.len() && is_digit(text[k])) begin k++; digits++; end
      if (digits == 0) return 0;
    end
    return k == text.len();
  endfunction

  // Spaces, tabs and line ends are matched by code, because not every simulator reads the escapes
  function automatic void split(string line);
    int start = -1;

    word_count = 0;
    for (int k = 0; k <= line.len(); k++) begin
      if (k == line.len() || line[k] == 8'd32 || line[k] == 8'd9 || line[k] == 8'd10 || line[k] == 8'd13) begin
        if (start >= 0) begin
          case (word_count)
            0: name_word  = line.substr(start, k - 1);
            1: i_word     = line.substr(start, k - 1);
            2: j_word     = line.substr(start, k - 1);
            3: value_word = line.substr(start, k - 1);
            default: ;
          endcase
          word_count++;
        end
        start = -1;
      end else if (start < 0) start = k;
    end
  endfunction

  function automatic void stop(int slot, int line_number, string message);
    $fatal(1, "plant parameters %s line %0d: %s", file_name[slot], line_number, message);
  endfunction

  function automatic void store(int slot, int line_number, string name, int i, int j, real value);
    int index;

    if (name != "f_hz" && j != 0) stop(slot, line_number, {name, " takes j = 0"});
    if (name == "vgrid_v") begin
      if (i < 0 || i >= MAX_GRID) stop(slot, line_number, "vgrid_v index out of range");
      if (grid_seen[slot * MAX_GRID + i]) stop(slot, line_number, {"repeated ", name});
      grid_seen[slot * MAX_GRID + i] = 1;
      grid_read[slot * MAX_GRID + i] = value;
    end else if (name == "f_hz") begin
      if (i < 0 || i >= BANDS || j < 0 || j >= MAX_GRID) stop(slot, line_number, "f_hz index out of range");
      index = slot * CURVE + plant_sizes::curve_index(i, j);
      if (curve_seen[index]) stop(slot, line_number, {"repeated ", name});
      curve_seen[index] = 1;
      curve_read[index] = value;
    end else if (name == "fdac_hz") begin
      if (i < 0 || i >= BANDS) stop(slot, line_number, "fdac_hz index out of range");
      if (dac_seen[slot * BANDS + i]) stop(slot, line_number, {"repeated ", name});
      dac_seen[slot * BANDS + i] = 1;
      dac_read[slot * BANDS + i] = value;
    end else if (name == "famp_hz") begin
      if (i < 0 || i >= BANDS) stop(slot, line_number, "famp_hz index out of range");
      if (famp_seen[slot * BANDS + i]) stop(slot, line_number, {"repeated ", name});
      famp_seen[slot * BANDS + i] = 1;
      famp_read[slot * BANDS + i] = value;
    end else if (name == "amp_v") begin
      if (i < 0 || i >= AMP_CODES) stop(slot, line_number, "amp_v index out of range");
      if (amp_seen[slot * AMP_CODES + i]) stop(slot, line_number, {"repeated ", name});
      amp_seen[slot * AMP_CODES + i] = 1;
      amp_read[slot * AMP_CODES + i] = value;
    end else if (name == "isamp_t_s") begin
      if (i < 0 || i >= MAX_PUMP) stop(slot, line_number, "isamp_t_s index out of range");
      if (pump_t_seen[slot * MAX_PUMP + i]) stop(slot, line_number, {"repeated ", name});
      pump_t_seen[slot * MAX_PUMP + i] = 1;
      pump_t_read[slot * MAX_PUMP + i] = value;
    end else if (name == "isamp_a") begin
      if (i < 0 || i >= MAX_PUMP) stop(slot, line_number, "isamp_a index out of range");
      if (pump_i_seen[slot * MAX_PUMP + i]) stop(slot, line_number, {"repeated ", name});
      pump_i_seen[slot * MAX_PUMP + i] = 1;
      pump_i_read[slot * MAX_PUMP + i] = value;
    end else begin
      index = plant_sizes::scalar_index(name);
      if (index < 0) stop(slot, line_number, {"unknown parameter ", name});
      if (i != 0) stop(slot, line_number, {name, " takes indices 0 0"});
      if (scalar_seen[slot * SCALARS + index]) stop(slot, line_number, {"repeated ", name});
      scalar_seen[slot * SCALARS + index] = 1;
      scalar_read[slot * SCALARS + index] = value;
    end
  endfunction

  function automatic void read_file(int slot, string path);
    int    fd, line_number, cut, i, j;
    string line;
    real   value;

    file_name[slot] = path;
    for (int k = 0; k < SCALARS; k++) scalar_seen[slot * SCALARS + k] = 0;
    for (int k = 0; k < MAX_GRID; k++) grid_seen[slot * MAX_GRID + k] = 0;
    for (int k = 0; k < CURVE; k++) curve_seen[slot * CURVE + k] = 0;
    for (int k = 0; k < BANDS; k++) begin
      dac_seen[slot * BANDS + k] = 0;
      famp_seen[slot * BANDS + k] = 0;
    end
    for (int k = 0; k < AMP_CODES; k++) amp_seen[slot * AMP_CODES + k] = 0;
    for (int k = 0; k < MAX_PUMP; k++) begin
      pump_t_seen[slot * MAX_PUMP + k] = 0;
      pump_i_seen[slot * MAX_PUMP + k] = 0;
    end

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "plant parameters: cannot open %s", path);
    line_number = 0;
    line = "";
    while ($fgets(line, fd) > 0) begin
      line_number++;
      cut = -1;
      for (int k = 0; k < line.len(); k++) if (cut < 0 && line[k] == "#") cut = k;
      if (cut >= 0) line = line.substr(0, cut - 1);
      split(line);
      if (word_count == 0) continue;
      if (word_count != 4) stop(slot, line_number, "expected 'name i j value'");
      if (!is_integer(i_word) || !is_integer(j_word)) stop(slot, line_number, "indices must be integers");
      if (!is_number(value_word)) stop(slot, line_number, {"unparsed value ", value_word});
      void'($sscanf(value_word, "%g", value));
      void'($sscanf(i_word, "%d", i));
      void'($sscanf(j_word, "%d", j));
      store(slot, line_number, name_word, i, j, value);
    end
    $fclose(fd);
    check_file(slot);
  endfunction

  // ---------------------------------------------------------------- completeness

  function automatic void check_file(int slot);
    string where;
    int    points;

    where = {"plant parameters ", file_name[slot], ": "};
    for (int k = 0; k < SCALARS; k++)
      if (!scalar_seen[slot * SCALARS + k]) $fatal(1, "%smissing %s", where, plant_sizes::scalar_name(k));

    points = 0;
    while (points < MAX_GRID && grid_seen[slot * MAX_GRID + points]) points++;
    for (int k = points; k < MAX_GRID; k++)
      if (grid_seen[slot * MAX_GRID + k]) $fatal(1, "%svgrid_v %0d follows a gap", where, k);
    if (points < 6) $fatal(1, "%sfewer than 6 vgrid_v points", where);
    for (int k = 1; k < points; k++)
      if (grid_read[slot * MAX_GRID + k] <= grid_read[slot * MAX_GRID + k - 1]) $fatal(1, "%svgrid_v must increase", where);
    if (grid_read[slot * MAX_GRID] > 0.25 || grid_read[slot * MAX_GRID + points - 1] < 0.95)
      $fatal(1, "%svgrid_v must span 0.25 to 0.95 V", where);
    grid_count[slot] = points;

    for (int band = 0; band < BANDS; band++) begin
      for (int k = 0; k < MAX_GRID; k++)
        if (curve_seen[slot * CURVE + plant_sizes::curve_index(band, k)] != (k < points))
          $fatal(1, "%sf_hz %0d %0d missing or off the grid", where, band, k);
      if (!dac_seen[slot * BANDS + band]) $fatal(1, "%smissing fdac_hz %0d", where, band);
      if (!famp_seen[slot * BANDS + band]) $fatal(1, "%smissing famp_hz %0d", where, band);
    end
    for (int code = 0; code < AMP_CODES; code++)
      if (!amp_seen[slot * AMP_CODES + code]) $fatal(1, "%smissing amp_v %0d", where, code);

    points = 0;
    while (points < MAX_PUMP && pump_t_seen[slot * MAX_PUMP + points] && pump_i_seen[slot * MAX_PUMP + points]) points++;
    for (int k = points; k < MAX_PUMP; k++)
      if (pump_t_seen[slot * MAX_PUMP + k] || pump_i_seen[slot * MAX_PUMP + k])
        $fatal(1, "%sisamp_t_s and isamp_a must pair up without gaps (point %0d)", where, k);
    if (points < 4) $fatal(1, "%sfewer than 4 isamp points", where);
    for (int k = 1; k < points; k++)
      if (pump_t_read[slot * MAX_PUMP + k] <= pump_t_read[slot * MAX_PUMP + k - 1]) $fatal(1, "%sisamp_t_s must increase", where);
    pump_count[slot] = points;

    if (read_scalar(slot, plant_sizes::FREF_HZ) <= 0 || read_scalar(slot, plant_sizes::R_OHM) <= 0
        || read_scalar(slot, plant_sizes::C1_F) <= 0 || read_scalar(slot, plant_sizes::C2_F) <= 0
        || read_scalar(slot, plant_sizes::WIN_TAU_S) <= 0)
      $fatal(1, "%sfref_hz, r_ohm, c1_f, c2_f and win_tau_s must be positive", where);
    if (read_scalar(slot, plant_sizes::DUTY) <= 0 || read_scalar(slot, plant_sizes::DUTY) >= 0.75)
      $fatal(1, "%sduty must lie between 0 and 0.75", where);
    if (read_scalar(slot, plant_sizes::VHI_V) <= read_scalar(slot, plant_sizes::VLO_V))
      $fatal(1, "%svhi_v must exceed vlo_v", where);
    if (read_scalar(slot, plant_sizes::DET_SETTLE_S) < 0)
      $fatal(1, "%sdet_settle_s must not be negative", where);
    if (read_scalar(slot, plant_sizes::AMP_REF) < 0 || read_scalar(slot, plant_sizes::AMP_REF) > AMP_CODES - 1)
      $fatal(1, "%samp_ref is not an amp code", where);
  endfunction

  function automatic real read_scalar(int slot, int index);
    return scalar_read[slot * SCALARS + index];
  endfunction

  // ---------------------------------------------------------------- files and temperature

  function automatic void read(string file0, string file1, string file2);
    string path;

    if (file1 == "" && file2 != "") $fatal(1, "plant parameters: a third file needs a second");
    files = (file2 != "") ? 3 : (file1 != "") ? 2 : 1;

    // one call of read_file, because Verilator copies a function into every place that calls it
    for (int slot = 0; slot < files; slot++) begin
      if (slot == 0) path = file0;
      else if (slot == 1) path = file1;
      else path = file2;
      read_file(slot, path);
    end

    for (int k = 0; k < files; k++) begin
      file_temp_c[k] = read_scalar(k, plant_sizes::TEMP_C);
      if (grid_count[k] != grid_count[0] || pump_count[k] != pump_count[0])
        $fatal(1, "plant parameters: %s and %s have different grids", file_name[0], file_name[k]);
      for (int m = 0; m < k; m++)
        if (file_temp_c[k] == file_temp_c[m])
          $fatal(1, "plant parameters: %s and %s share one temperature", file_name[m], file_name[k]);
    end
    grid_points = grid_count[0];
    pump_points = pump_count[0];
    weight_temp_c = -1.0e9;
    interpolate(file_temp_c[0]);
  endfunction

  // Lagrange weights: linear for two files, quadratic for three
  function automatic real mix(real a, real b, real c);
    return weight[0] * a + weight[1] * b + weight[2] * c;
  endfunction

  function automatic real blend(int index);
    return mix(scalar_read[index], scalar_read[(files > 1 ? 1 : 0) * SCALARS + index],
               scalar_read[(files > 2 ? 2 : 0) * SCALARS + index]);
  endfunction

  function automatic void interpolate(real at_temp_c);
    int b, c;

    if (at_temp_c == weight_temp_c) return;
    weight_temp_c = at_temp_c;
    for (int k = 0; k < MAX_FILES; k++) begin
      weight[k] = (k < files) ? 1.0 : 0.0;
      for (int m = 0; m < files; m++)
        if (m != k && k < files) weight[k] = weight[k] * (at_temp_c - file_temp_c[m]) / (file_temp_c[k] - file_temp_c[m]);
    end
    b = (files > 1) ? 1 : 0;
    c = (files > 2) ? 2 : 0;

    temp_c      = at_temp_c;
    fref_hz     = blend(plant_sizes::FREF_HZ);
    duty        = blend(plant_sizes::DUTY);
    r_ohm       = blend(plant_sizes::R_OHM);
    c1_f        = blend(plant_sizes::C1_F);
    c2_f        = blend(plant_sizes::C2_F);
    pre_v       = blend(plant_sizes::PRE_V);
    vlo_v       = blend(plant_sizes::VLO_V);
    vhi_v       = blend(plant_sizes::VHI_V);
    win_tau_s   = blend(plant_sizes::WIN_TAU_S);
    amp_ref     = blend(plant_sizes::AMP_REF);
    ahi_v       = blend(plant_sizes::AHI_V);
    alo_v       = blend(plant_sizes::ALO_V);
    isamp_amp_v = blend(plant_sizes::ISAMP_AMP_V);
    tsample_s   = blend(plant_sizes::TSAMPLE_S);
    tp_s        = blend(plant_sizes::TP_S);
    far_s       = blend(plant_sizes::FAR_S);
    div_delay_s = blend(plant_sizes::DIV_DELAY_S);
    pfd_min_s   = blend(plant_sizes::PFD_MIN_S);
    isearch_a   = blend(plant_sizes::ISEARCH_A);
    dz_search_s = blend(plant_sizes::DZ_SEARCH_S);
    itrack_a    = blend(plant_sizes::ITRACK_A);
    dz_track_s  = blend(plant_sizes::DZ_TRACK_S);
    vco_start_s = blend(plant_sizes::VCO_START_S);
    det_settle_s = blend(plant_sizes::DET_SETTLE_S);

    for (int k = 0; k < grid_points; k++)
      vgrid_v[k] = mix(grid_read[k], grid_read[b * MAX_GRID + k], grid_read[c * MAX_GRID + k]);
    for (int band = 0; band < BANDS; band++) begin
      fdac_hz[band] = mix(dac_read[band], dac_read[b * BANDS + band], dac_read[c * BANDS + band]);
      famp_hz[band] = mix(famp_read[band], famp_read[b * BANDS + band], famp_read[c * BANDS + band]);
    end
    for (int code = 0; code < AMP_CODES; code++)
      amp_v[code] = mix(amp_read[code], amp_read[b * AMP_CODES + code], amp_read[c * AMP_CODES + code]);
    for (int k = 0; k < pump_points; k++) begin
      isamp_t_s[k] = mix(pump_t_read[k], pump_t_read[b * MAX_PUMP + k], pump_t_read[c * MAX_PUMP + k]);
      isamp_a[k]   = mix(pump_i_read[k], pump_i_read[b * MAX_PUMP + k], pump_i_read[c * MAX_PUMP + k]);
    end
  endfunction

  // The tuning curves are interpolated one code at a time, when that code is used, to keep ramps fast
  function automatic void interpolate_band(int band);
    int at;
    int b = (files > 1) ? 1 : 0;
    int c = (files > 2) ? 2 : 0;

    for (int k = 0; k < grid_points; k++) begin
      at = plant_sizes::curve_index(band, k);
      f_hz[at] = mix(curve_read[at], curve_read[b * CURVE + at], curve_read[c * CURVE + at]);
    end
  endfunction
endmodule
