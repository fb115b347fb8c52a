`timescale 1ns / 1ps

// Real-number model of wimpel-dac around the calibration logic itself (dac_cal, unmodified).
// We run one search against a detector model of the duty filter and comparator, then play a
// coherent tone through the two interleaved sub-DACs at the committed trim code and write the
// differential output as a piecewise-linear record of "time value" lines (s, V).
//
// Run: vvp -n wimpel_dac.vvp +params=FILE +record=FILE. The parameter file holds one
// "name value" line for each parameter below, each given exactly once.

module wimpel_dac;

  localparam real PI = 3.141592653589793;
  localparam real T = 1e-9;
  localparam int SAMPLES = 128;
  localparam real TONE_PHASE = 0.25;

  // The handover is a linear edge of EDGE centred on its time, because the spectrum code
  // drops a repeated time point. The residue is written every STEP through each hold.
  localparam real EDGE = 0.1e-12;
  localparam real STEP = 10e-12;

  // Parameters
  // side 0 is sub-DAC A, side 1 sub-DAC B
  real u[0:1][0:10];           // cell amplitudes (V)
  real offset[0:1];            // sub-DAC offsets (V)
  real e[0:1];                 // own-step residue (fraction)
  real tau[0:1];               // residue time constant (s)
  real w[0:7];                 // trim bit weights (ps)
  real s_out0, a_out;          // output skew (ps), ps per ps of trim delay
  real s_duty0, a_duty;        // driver-duty skew (ps), ps per ps of trim delay
  real g;                      // detector gain (mV/ps)
  real tau_f;                  // filter time constant (s)
  real ripple_mv, ripple_phase;
  real cmp_offset_mv;
  real tone_bin;

  // Calibration logic
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic pd = 1'b0;
  logic cmp = 1'b0;
  logic cmp_clk, chop, done, clipped;
  logic [7:0] trim;

  dac_cal cal (.*);

  always #5 clk = !clk;

  // Sub-DAC level
  function automatic bit cell_on(input int code, input int j);
    if (j < 4) return code[j];
    return j - 4 < code >> 4;
  endfunction

  function automatic real level(input int side, input int code);
    real sum;
    sum = offset[side];
    for (int j = 0; j < 11; j++) sum += (cell_on(code, j) ? 1.0 : -1.0) * u[side][j];
    return sum;
  endfunction

  // Trim and skews
  function automatic real trim_delay(input int n);
    real sum;
    sum = 0.0;
    for (int i = 0; i < 8; i++) if (n[i]) sum += w[i];
    return sum;
  endfunction

  function automatic real s_out(input int n);
    return s_out0 + a_out * trim_delay(n);
  endfunction

  function automatic real s_duty(input int n);
    return s_duty0 + a_duty * trim_delay(n);
  endfunction

  // Detector
  // The filter output (mV) moves from filter_start towards filter_target from filter_since
  // on. The chopper swaps the drivers at the filter's input, so the skew and the ripple
  // change sign with chop and only the comparator offset keeps its own.
  real filter_start, filter_target, filter_since;
  bit detector_ready = 1'b0;

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  function automatic real filter_at(input real t);
    return filter_target + (filter_start - filter_target) * $exp(-(t - filter_since) / tau_f);
  endfunction

  function automatic real ripple_at(input real t);
    return ripple_mv * $cos(2.0 * PI * t / T + ripple_phase);
  endfunction

  task automatic retarget();
    filter_start = filter_at(now());
    filter_since = now();
    filter_target = (chop ? -g : g) * s_duty(trim);
  endtask

  always @(trim, chop) if (detector_ready) retarget();

  always @(posedge cmp_clk) cmp <= filter_at(now()) + (chop ? -1.0 : 1.0) * ripple_at(now()) + cmp_offset_mv > 0.0;

  // Parameter file
  task automatic fresh(input real slot, input string name);
    if (slot == slot) $fatal(1, "parameter %s is given twice", name);
  endtask

  // Icarus crashes on an array element with a variable index passed as inout, so the
  // arrays below are written directly.
  task automatic take(inout real slot, input real value, input string name);
    fresh(slot, name);
    slot = value;
  endtask

  task automatic set_parameter(input string name, input real value);
    bit known;
    known = 1'b1;
    if (name == "offset_a") take(offset[0], value, name);
    else if (name == "offset_b") take(offset[1], value, name);
    else if (name == "e_a") take(e[0], value, name);
    else if (name == "e_b") take(e[1], value, name);
    else if (name == "tau_a") take(tau[0], value, name);
    else if (name == "tau_b") take(tau[1], value, name);
    else if (name == "s_out0") take(s_out0, value, name);
    else if (name == "a_out") take(a_out, value, name);
    else if (name == "s_duty0") take(s_duty0, value, name);
    else if (name == "a_duty") take(a_duty, value, name);
    else if (name == "g") take(g, value, name);
    else if (name == "tau_f") take(tau_f, value, name);
    else if (name == "ripple_mv") take(ripple_mv, value, name);
    else if (name == "ripple_phase") take(ripple_phase, value, name);
    else if (name == "cmp_offset_mv") take(cmp_offset_mv, value, name);
    else if (name == "tone_bin") take(tone_bin, value, name);
    else known = 1'b0;
    for (int side = 0; side < 2; side++)
      for (int j = 0; j < 11; j++)
        if (name == $sformatf("u_%s%0d", side ? "b" : "a", j)) begin
          fresh(u[side][j], name);
          u[side][j] = value;
          known = 1'b1;
        end
    for (int i = 0; i < 8; i++)
      if (name == $sformatf("w%0d", i)) begin
        fresh(w[i], name);
        w[i] = value;
        known = 1'b1;
      end
    if (!known) $fatal(1, "unknown parameter %s", name);
  endtask

  task automatic need(input real value, input string name);
    if (value != value) $fatal(1, "parameter %s is missing", name);
  endtask

  // Every parameter starts as NaN, so that a missing one is found and a second one refused.
  task automatic read_parameters(input string path);
    real missing, value;
    string line, name, extra;
    int fd, number;

    missing = $bitstoreal(64'h7ff8000000000000);
    for (int side = 0; side < 2; side++) begin
      offset[side] = missing;
      e[side] = missing;
      tau[side] = missing;
      for (int j = 0; j < 11; j++) u[side][j] = missing;
    end
    for (int i = 0; i < 8; i++) w[i] = missing;
    s_out0 = missing;
    a_out = missing;
    s_duty0 = missing;
    a_duty = missing;
    g = missing;
    tau_f = missing;
    ripple_mv = missing;
    ripple_phase = missing;
    cmp_offset_mv = missing;
    tone_bin = missing;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      if ($sscanf(line, "%s %f %s", name, value, extra) != 2)
        $fatal(1, "%s:%0d: not a name and a number: %s", path, number, line);
      if (value != value) $fatal(1, "%s:%0d: %s is not a number", path, number, name);
      set_parameter(name, value);
    end
    $fclose(fd);

    for (int side = 0; side < 2; side++) begin
      need(offset[side], side ? "offset_b" : "offset_a");
      need(e[side], side ? "e_b" : "e_a");
      need(tau[side], side ? "tau_b" : "tau_a");
      for (int j = 0; j < 11; j++) need(u[side][j], $sformatf("u_%s%0d", side ? "b" : "a", j));
    end
    for (int i = 0; i < 8; i++) need(w[i], $sformatf("w%0d", i));
    need(s_out0, "s_out0");
    need(a_out, "a_out");
    need(s_duty0, "s_duty0");
    need(a_duty, "a_duty");
    need(g, "g");
    need(tau_f, "tau_f");
    need(ripple_mv, "ripple_mv");
    need(ripple_phase, "ripple_phase");
    need(cmp_offset_mv, "cmp_offset_mv");
    need(tone_bin, "tone_bin");

    if (!(tau[0] > 0.0 && tau[1] > 0.0 && tau_f > 0.0)) $fatal(1, "time constants must be positive");
    if (a_out == 0.0 || a_duty == 0.0) $fatal(1, "a_out and a_duty must not be zero");
    if (tone_bin != $floor(tone_bin) || tone_bin < 1 || tone_bin >= SAMPLES / 2)
      $fatal(1, "tone_bin %g is not a whole bin inside (0, %0d)", tone_bin, SAMPLES / 2);
  endtask

  // Tone record
  int codes[SAMPLES];
  int record;

  task automatic write_point(input real t, input real value);
    $fdisplay(record, "%.15e %.15e", t, value);
  endtask

  // One sub-DAC on the output from t_on to t_off, its residue decaying from the switch-on
  task automatic write_hold(input int side, input int code, input int previous, input real t_on, input real t_off);
    real settled, residue, t;
    settled = level(side, code);
    residue = e[side] * (level(side, previous) - settled);
    t = t_on + EDGE / 2;
    for (int k = 1; t < t_off - EDGE; k++) begin
      write_point(t, settled + residue * $exp(-(t - t_on) / tau[side]));
      t = t_on + k * STEP;
    end
    t = t_off - EDGE / 2;
    write_point(t, settled + residue * $exp(-(t - t_on) / tau[side]));
  endtask

  // A plays the even samples from k*T and B the odd ones from k*T + T/2 + s_out. Sample n
  // follows its own sub-DAC's sample n - 2, taken cyclically, so every repetition is the same.
  task automatic write_record(input string path, input int n);
    real skew, hand_over;
    int sample;

    for (int k = 0; k < SAMPLES; k++)
      codes[k] = $rtoi($floor(63.5 + 63.5 * $sin(2.0 * PI * tone_bin * k / SAMPLES + TONE_PHASE) + 0.5));
    skew = s_out(n) * 1e-12;
    if (!(skew > -T / 2 + 2 * EDGE && skew < T / 2 - 2 * EDGE))
      $fatal(1, "output skew %g ps leaves no hold for one sub-DAC", skew * 1e12);

    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "cannot write record %s", path);
    // a lead-in repetition, the measured one, and the period that closes it
    for (int k = 0; k <= SAMPLES; k++) begin
      sample = 2 * k % SAMPLES;
      hand_over = k * T + T / 2 + skew;
      write_hold(0, codes[sample], codes[(sample + SAMPLES - 2) % SAMPLES], k * T, hand_over);
      write_hold(1, codes[sample + 1], codes[(sample + SAMPLES - 1) % SAMPLES], hand_over, (k + 1) * T);
    end
    $fclose(record);
  endtask

  // Calibration and tone
  initial begin
    string parameter_path, record_path;
    real d_out, d_duty;
    int n;

    if (!$value$plusargs("params=%s", parameter_path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "no +record=FILE");
    read_parameters(parameter_path);

    // Reset and pulse start off the clock edges. The filter starts settled at the reset code.
    #0.5 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    filter_start = (chop ? -g : g) * s_duty(trim);
    filter_target = filter_start;
    filter_since = now();
    detector_ready = 1'b1;
    #23.3 start = 1'b1;
    #25 start = 1'b0;
    while (!done && $realtime < 3000.0) @(posedge clk);
    if (done !== 1'b1) $fatal(1, "the search did not finish by %0.1f ns", $realtime);

    n = trim;
    write_record(record_path, n);

    d_out = -s_out0 / a_out;
    d_duty = -s_duty0 / a_duty;
    $display("trim_code = %0d", n);
    $display("clipped = %0d", clipped);
    $display("skew_ps = %.6g", magnitude(s_out(n)));
    $display("detector_offset_ps = %.6g", magnitude((d_out - d_duty) * a_out));
    $finish(0);
  end

endmodule
