`timescale 1ns / 1ns

module offset_search_tb;

  localparam int HALF_PERIOD = 250;
  localparam int READY_CYCLE = 99;
  localparam int CYCLE_LIMIT = 128;
  localparam int FIRST_DECISION = 29;
  localparam int CYCLES_PER_BIT = 10;
  localparam int HOLD_CYCLES = 12;
  localparam int RANDOM_CASES = 300;
  localparam int DIRECTED_CASES = 12;
  localparam int BASE_SEED = 20240611;

  // a decision whose noiseless input lies beyond three sigma of the injected noise goes wrong
  // in a majority of nine with a probability under 1e-12, so the code must then be exact
  localparam real NOISE_SIGMAS = 3.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic dec = 1'b0;
  logic b7, b6, b5, b4, b3, b2, b1, b0;
  logic rnd, cal, comp_en, ready;
  logic [7:0] code;

  assign code = {b7, b6, b5, b4, b3, b2, b1, b0};

  offset_search dut (.*);

  always #HALF_PERIOD clk = ~clk;

  // model parameters
  real x_cal, k1, eps1, k2, eps2, a_fga, a_buf, dac_lsb;
  real gain;
  real lsb_out;

  // one case
  real vos;
  real lsb_error;
  real bit_error[8];
  real comparator_offset;
  real noise_rms;
  int noise_seed;
  string case_label;

  int checks = 0;
  int failed_checks = 0;
  int worst_distance = 0;
  int beyond_span = 0;
  int exact = 0;
  int within_noise = 0;

  int draw_seed;
  real closest_trial;

  // seeds of neighbouring cases are scrambled, because the first draws of close seeds are close
  function automatic int case_seed(input int index);
    bit [31:0] h = BASE_SEED + index;
    h = (h ^ (h >> 16)) * 32'h45d9f3b;
    h = (h ^ (h >> 16)) * 32'h45d9f3b;
    return int'(h ^ (h >> 16));
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(draw_seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real gaussian();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // DAC correction referred to the input, with the case's LSB and bit errors
  function automatic real dac(input int value, input bit round);
    real weight = 0.0;
    for (int i = 0; i < 8; i++) if (value[i]) weight += (2.0 ** i) * (1.0 + bit_error[i]);
    return dac_lsb * (1.0 + lsb_error) * (weight - 128.0 + (round ? 0.5 : 0.0));
  endfunction

  // comparator input without noise
  function automatic real settled(input int value, input bit round);
    return gain * (vos + dac(value, round)) + comparator_offset;
  endfunction

  // reference search, noiseless, with the rule of the logic; also keeps the trial nearest zero
  function automatic int ideal_code();
    int value = 0;
    closest_trial = 1.0e30;
    for (int i = 7; i >= 0; i--) begin
      int trial = value | (1 << i);
      real v = settled(trial, 1'b0);
      if ((v < 0 ? -v : v) < closest_trial) closest_trial = v < 0 ? -v : v;
      if (!(v > 0.0)) value = trial;
    end
    return value;
  endfunction

  // the latch resolves just after the rising edge and holds its decision for a cycle
  always @(posedge clk) begin
    real v;
    if (comp_en === 1'b1 && !$isunknown(code) && !$isunknown(rnd)) begin
      v = settled(code, rnd) + noise_rms * gaussian();
      dec <= #5 (v > 0.0);
    end else begin
      dec <= #5 1'b0;
    end
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failed_checks++;
      $display("miss %s: %s", case_label, what);
    end
  endtask

  task automatic read_params(input string path);
    int fd;
    int count;
    string line;
    string name;
    string rest;
    real value;
    int index;
    bit [7:0] seen;
    real values[8];
    string names[8];

    names = '{"x_cal", "k1", "eps1", "k2", "eps2", "a_fga", "a_buf", "dac_lsb"};
    seen = '0;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, fd) > 0) begin
      count = $sscanf(line, "%s", name);
      if (count < 1 || name.len() == 0 || name[0] == "#" || name[0] == "*") continue;
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count != 2) $fatal(1, "unreadable line in %s: %s", path, line);
      index = -1;
      foreach (names[i]) if (name == names[i]) index = i;
      if (index >= 0) begin
        values[index] = value;
        if (seen[index]) $fatal(1, "%s is given twice in %s", name, path);
        seen[index] = 1'b1;
      end
    end
    $fclose(fd);
    x_cal = values[0];
    k1 = values[1];
    eps1 = values[2];
    k2 = values[3];
    eps2 = values[4];
    a_fga = values[5];
    a_buf = values[6];
    dac_lsb = values[7];

    if (seen != 8'hff)
      $fatal(1, "%s lacks one of x_cal k1 eps1 k2 eps2 a_fga a_buf dac_lsb", path);
    if (!(x_cal > -1.0 && x_cal < 1.0) || eps1 <= -1.0 || eps2 <= -1.0 || !(dac_lsb > 0.0))
      $fatal(1, "parameters out of range in %s", path);
  endtask

  task automatic run_case;
    int cycle;
    int ready_cycle;
    int final_code;
    int expected;
    int distance;
    int previous;
    real tolerance;
    bit flags_ok;
    bit timing_ok;
    bit reset_ok;

    // asserted away from the clock edges, and released between them
    @(posedge clk);
    #100 rst_n = 1'b0;
    #1;
    reset_ok = code === 8'd128 && cal === 1'b1 && comp_en === 1'b1 && ready === 1'b0 && rnd === 1'b0;
    check(reset_ok, $sformatf("reset values code %b cal %b comp_en %b ready %b rnd %b",
                              code, cal, comp_en, ready, rnd));
    repeat (3) @(posedge clk);
    #137 rst_n = 1'b1;

    cycle = 0;
    ready_cycle = -1;
    flags_ok = 1'b1;
    timing_ok = 1'b1;
    previous = code;
    while (cycle < (ready_cycle >= 0 ? ready_cycle : CYCLE_LIMIT) + HOLD_CYCLES) begin
      @(posedge clk);
      #1 cycle++;
      if (ready === 1'b1 && ready_cycle < 0) ready_cycle = cycle;

      // calibrate, comparator enable, ready and round change together on the ready edge
      if (cycle < READY_CYCLE) begin
        if (!(cal === 1'b1 && comp_en === 1'b1 && ready === 1'b0 && rnd === 1'b0)) flags_ok = 1'b0;
      end else begin
        if (!(cal === 1'b0 && comp_en === 1'b0 && ready === 1'b1 && rnd === 1'b1)) flags_ok = 1'b0;
      end

      // the code moves only on a decision edge
      if (code !== previous[7:0]) begin
        if (cycle < FIRST_DECISION || cycle > READY_CYCLE
            || (cycle - FIRST_DECISION) % CYCLES_PER_BIT != 0)
          timing_ok = 1'b0;
      end
      previous = code;
    end

    check(ready_cycle == READY_CYCLE, $sformatf("ready after %0d cycles, expected %0d (limit %0d)",
                                                ready_cycle, READY_CYCLE, CYCLE_LIMIT));
    check(flags_ok, "cal, comp_en, ready or rnd off its sequence");
    check(timing_ok, "code changed off a decision edge");

    // judged on the code left after ready
    final_code = $isunknown(code) ? -1 : code;
    expected = ideal_code();
    tolerance = NOISE_SIGMAS * noise_rms;
    if (final_code < 0) begin
      check(1'b0, "final code unknown");
    end else if (settled(0, 1'b0) > tolerance) begin
      beyond_span++;
      check(final_code == 0, $sformatf("offset %.3f mV beyond the span, code %0d, expected 0",
                                       vos * 1e3, final_code));
    end else if (settled(255, 1'b0) < -tolerance) begin
      beyond_span++;
      check(final_code == 255, $sformatf("offset %.3f mV beyond the span, code %0d, expected 255",
                                         vos * 1e3, final_code));
    end else if (closest_trial > tolerance) begin
      exact++;
      check(final_code == expected, $sformatf("offset %.3f mV, code %0d, expected %0d",
                                              vos * 1e3, final_code, expected));
    end else begin
      // a trial came within the noise, so any code that brackets the zero within it passes
      within_noise++;
      check((final_code == 0 || settled(final_code, 1'b0) <= tolerance)
            && (final_code == 255 || settled(final_code + 1, 1'b0) >= -tolerance),
            $sformatf("offset %.3f mV, code %0d does not bracket zero within %.3f LSB (ideal %0d)",
                      vos * 1e3, final_code, tolerance / lsb_out, expected));
    end
    if (final_code >= 0) begin
      distance = final_code > expected ? final_code - expected : expected - final_code;
      if (distance > worst_distance) worst_distance = distance;
    end
  endtask

  // offsets across and beyond the span, with DAC, comparator and noise errors
  task automatic draw_case(input int index);
    draw_seed = case_seed(index);
    vos = uniform(-1.3, 1.3) * 128.0 * dac_lsb;
    lsb_error = uniform(-0.10, 0.10);
    for (int i = 0; i < 8; i++) bit_error[i] = i >= 4 ? uniform(-0.03, 0.03) : 0.0;
    comparator_offset = uniform(-0.5, 0.5) * lsb_out;
    noise_rms = uniform(0.0, 0.3) * lsb_out;
    noise_seed = draw_seed;
    case_label = $sformatf("case %0d (seed %0d)", index, case_seed(index));
  endtask

  // offsets on and beside code thresholds, at both span ends and far beyond, without errors
  task automatic directed_case(input int index);
    real offsets[DIRECTED_CASES];
    offsets = '{0.0, 0.5, -0.5, 1.0, 127.0, -127.0, 128.0, -127.5, 200.0, -200.0, 5000.0, -5000.0};
    vos = offsets[index] * dac_lsb;
    lsb_error = 0.0;
    for (int i = 0; i < 8; i++) bit_error[i] = 0.0;
    comparator_offset = 0.0;
    noise_rms = 0.0;
    noise_seed = BASE_SEED - index;
    case_label = $sformatf("directed %0d (%.1f LSB)", index, offsets[index]);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) path = "model/typ.params";
    read_params(path);
    gain = k1 * (1.0 + x_cal) / (1.0 - x_cal) / (1.0 + eps1) * k2 * (1.0 + x_cal) / (1.0 - x_cal)
        / (1.0 + eps2) * a_fga * a_buf;
    lsb_out = gain * dac_lsb;

    // the logic clears a bit on a high output, which needs a positive chain at calibration
    if (!(gain > 0.0)) $fatal(1, "chain gain at calibration %g is not positive", gain);
    $display("gain = %.4g", gain);
    $display("lsb_at_comparator_mv = %.4g", lsb_out * 1e3);

    for (int i = 0; i < DIRECTED_CASES; i++) begin
      directed_case(i);
      run_case();
    end
    for (int i = 0; i < RANDOM_CASES; i++) begin
      draw_case(i);
      run_case();
    end

    $display("cases = %0d", DIRECTED_CASES + RANDOM_CASES);
    $display("cases_beyond_span = %0d", beyond_span);
    $display("cases_exact = %0d", exact);
    $display("cases_within_noise = %0d", within_noise);
    $display("noise_tolerance_sigmas = %.1f", NOISE_SIGMAS);
    $display("worst_code_distance = %0d", worst_distance);
    $display("checks = %0d", checks);
    $display("failed_checks = %0d", failed_checks);
    $finish;
  end

endmodule
