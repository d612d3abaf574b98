// Altsen model parameters

`timescale 1ns/1ps

package altsen_params;

  // figures of the block benches at one corner (ns, A, V, ohm)
  real t_clk_wl;        // CLK rise to WL rise
  real t_clk_se;        // CLK rise to SE rise
  real t_clk_lat;       // CLK rise to LAT rise
  real t_clk_lat_fall;  // CLK fall to LAT fall
  real t_clk_wl_fall;   // CLK fall to WL and SE fall
  real t_clk_pchb_fall; // CLK fall to PCHB fall, when the input latches open
  real i_cell;          // cell read current into the clamped data lines
  real r_t;             // sensing path transresistance, SO - SOB over the input current
  real tau;             // sensing path time constant
  real offset_sigma;    // input-referred offset sigma over the cell current
  real w_need;          // SO - SOB integrated from SE until the restore's B crosses mid-supply
  real t_out_rise;      // restore decision to Q, Q rising
  real t_out_fall;      // the same, Q falling
  real t_lat_q_rise;    // LAT rise to Q, restore decided, Q rising
  real t_lat_q_fall;    // the same, Q falling
  real n_sigma;         // offset applied against every read, in sigmas

  localparam int COUNT = 16;

  // store one value; return its place, or -1 for an unknown name
  function automatic int set(string name, real value);
    if (name == "t_clk_wl") begin t_clk_wl = value; return 0; end
    else if (name == "t_clk_se") begin t_clk_se = value; return 1; end
    else if (name == "t_clk_lat") begin t_clk_lat = value; return 2; end
    else if (name == "t_clk_lat_fall") begin t_clk_lat_fall = value; return 3; end
    else if (name == "t_clk_wl_fall") begin t_clk_wl_fall = value; return 4; end
    else if (name == "t_clk_pchb_fall") begin t_clk_pchb_fall = value; return 5; end
    else if (name == "i_cell") begin i_cell = value; return 6; end
    else if (name == "r_t") begin r_t = value; return 7; end
    else if (name == "tau") begin tau = value; return 8; end
    else if (name == "offset_sigma") begin offset_sigma = value; return 9; end
    else if (name == "w_need") begin w_need = value; return 10; end
    else if (name == "t_out_rise") begin t_out_rise = value; return 11; end
    else if (name == "t_out_fall") begin t_out_fall = value; return 12; end
    else if (name == "t_lat_q_rise") begin t_lat_q_rise = value; return 13; end
    else if (name == "t_lat_q_fall") begin t_lat_q_fall = value; return 14; end
    else if (name == "n_sigma") begin n_sigma = value; return 15; end
    return -1;
  endfunction

  // Read "name value" lines; '#' starts a comment. Every parameter must be given exactly once
  // as a finite number, and a time or a current must be positive, so a garbled file stops the run.
  function automatic void load(string path);
    int fd, code, line_number, place;
    int seen [0:COUNT-1];
    string line, name, extra;
    real value;

    for (int i = 0; i < COUNT; i++) seen[i] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "altsen_params: can't open %s", path);

    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      code = $fgets(line, fd);
      if (code == 0) break;
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      name = "";
      extra = "";
      code = $sscanf(line, "%s %f %s", name, value, extra);
      if (code <= 0 || name == "") continue;
      if (code != 2) $fatal(1, "altsen_params: %s line %0d: expected 'name value'", path, line_number);
      if (value != value || value > 1e30 || value < -1e30)
        $fatal(1, "altsen_params: %s line %0d: %s is not a finite number", path, line_number, name);
      place = set(name, value);
      if (place < 0) $fatal(1, "altsen_params: %s line %0d: unknown parameter %s", path, line_number, name);
      if (seen[place]) $fatal(1, "altsen_params: %s given twice", name);
      seen[place] = 1;
    end
    $fclose(fd);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "altsen_params: %s lacks parameter %0d of %0d", path, i + 1, COUNT);
    if (t_clk_wl <= 0 || t_clk_se <= 0 || t_clk_lat <= 0 || t_clk_lat_fall <= 0 || t_clk_wl_fall <= 0
        || t_clk_pchb_fall <= 0 || i_cell <= 0 || r_t <= 0 || tau <= 0 || offset_sigma < 0
        || w_need <= 0 || t_out_rise <= 0 || t_out_fall <= 0 || t_lat_q_rise <= 0 || t_lat_q_fall <= 0
        || n_sigma < 0)
      $fatal(1, "altsen_params: %s holds a time, current or voltage that is not positive", path);
  endfunction

endpackage
