// Ocadel loop, real-number model

`timescale 1ns / 1fs

module sdm_loop #(
  parameter int STEPS = 32
) (
  input  logic clk,
  input  real  u,
  input  logic d,
  output logic q,
  output logic bs
);

  localparam int HALF = STEPS / 2;
  localparam int SLOW = 0;
  localparam int FAST_R = 1;
  localparam int FAST_C = 2;
  localparam int TABLE_MAX = 4096;
  localparam int SPAN_MAX = 8;
  localparam int REACH = SPAN_MAX * STEPS + 2;
  localparam int LEVELS = (2 << SPAN_MAX) * STEPS;
  localparam real CLOCK_TOLERANCE = 0.05;
  localparam int NAMES = 16;

  // loop parameters, the ideal loop unless +params= names a file
  real period_s = 97.65625e-9;
  real r1 = 1.0;
  real r2 = 1.0;
  real gain1 = 1.0e30;
  real gain2 = 1.0e30;
  real tau1 = 0.0;
  real tau2 = 0.0;
  real a1 = 1.0;
  real a2 = 2.0;
  real a3 = 0.875;
  real noise_density = 0.0;
  integer seed = 1;
  real edge_step = 0.01;
  real edge_table [3][TABLE_MAX];
  real edge_cumulative [3][TABLE_MAX];
  integer edge_count [3];

  // states in units, time in clock periods
  real z1, x1, z2, w, y;
  real noise;
  real now;
  integer step_index;
  bit ready = 0;
  event stepped;
  event decided;

  // DAC history: bits taken at the recent falling edges, newest in bit 0
  integer history;
  integer history_mask;
  integer history_base;
  integer span;
  integer since_edge;

  // edge responses minus one on the model grid: step means for the integrated paths, grid points for the direct one
  real slow_short [REACH];
  real fast_r_short [REACH];
  real fast_c_short [REACH];

  // DAC level seen by each path for every history and step of the period
  real slow_level [LEVELS];
  real fast_r_level [LEVELS];
  real fast_c_start [LEVELS];
  real fast_c_end [LEVELS];

  // step constants
  real h, step_ns, half_ns, noise_sigma;
  real leak1, leak2;
  real decay1, ramp1, mean1;
  real decay2, ramp2;
  real last_edge_ns;

  // step temporaries
  real v_slow, v_fast_r, c_start, c_end;
  real z1_next, x1_next, x1_mean, z2_next, w_start, w_next;
  integer m;

  // parameter file

  string names [NAMES] = '{"period_s", "r1", "r2", "gain1", "gain2", "tau1", "tau2", "a1", "a2", "a3",
                           "noise_density", "seed", "edge_step", "edge_slow", "edge_fast_r", "edge_fast_c"};
  bit seen [NAMES];

  // Compare names with ==, because Icarus 13 mismatches case items on string variables.
  function automatic int name_index(input string name);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  task automatic read_real(input integer fd, input string name, input string file, output real value);
    if ($fscanf(fd, "%f", value) != 1) $fatal(1, "model: %s in %s has no number", name, file);
  endtask

  task automatic read_table(input integer fd, input string name, input string file, input int path);
    integer count;
    real value;
    if ($fscanf(fd, "%d", count) != 1) $fatal(1, "model: %s in %s has no count", name, file);
    if (count < 1 || count > TABLE_MAX) $fatal(1, "model: %s in %s holds %0d values, not 1 to %0d", name, file, count, TABLE_MAX);
    for (int k = 0; k < count; k++) begin
      if ($fscanf(fd, "%f", value) != 1) $fatal(1, "model: %s in %s ends after %0d of %0d values", name, file, k, count);
      edge_table[path][k] = value;
    end
    edge_count[path] = count;
  endtask

  task automatic read_parameters(input string file);
    integer fd, character, index;
    string name;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model: cannot open the parameter file %s", file);
    while ($fscanf(fd, "%s", name) == 1) begin
      if (name[0] == "#") begin
        do character = $fgetc(fd); while (character != "\n" && character != -1);
        continue;
      end
      index = name_index(name);
      if (index < 0) $fatal(1, "model: unknown parameter %s in %s", name, file);
      if (seen[index]) $fatal(1, "model: %s is given twice in %s", name, file);
      seen[index] = 1;
      case (index)
        0: read_real(fd, name, file, period_s);
        1: read_real(fd, name, file, r1);
        2: read_real(fd, name, file, r2);
        3: read_real(fd, name, file, gain1);
        4: read_real(fd, name, file, gain2);
        5: read_real(fd, name, file, tau1);
        6: read_real(fd, name, file, tau2);
        7: read_real(fd, name, file, a1);
        8: read_real(fd, name, file, a2);
        9: read_real(fd, name, file, a3);
        10: read_real(fd, name, file, noise_density);
        11: if ($fscanf(fd, "%d", seed) != 1) $fatal(1, "model: seed in %s has no integer", file);
        12: read_real(fd, name, file, edge_step);
        13: read_table(fd, name, file, SLOW);
        14: read_table(fd, name, file, FAST_R);
        15: read_table(fd, name, file, FAST_C);
      endcase
    end
    $fclose(fd);
    for (int i = 0; i < NAMES; i++)
      if (!seen[i]) $fatal(1, "model: %s is missing from %s", names[i], file);
  endtask

  task automatic check_parameters();
    if (!(period_s > 0.0)) $fatal(1, "model: period_s must be positive");
    if (!(r1 > 0.0 && r2 > 0.0)) $fatal(1, "model: r1 and r2 must be positive");
    if (!(gain1 > 0.0 && gain2 > 0.0)) $fatal(1, "model: gain1 and gain2 must be positive");
    if (!(tau1 >= 0.0 && tau2 >= 0.0)) $fatal(1, "model: tau1 and tau2 must not be negative");
    if (!(noise_density >= 0.0)) $fatal(1, "model: noise_density must not be negative");
    if (!(edge_step > 0.0)) $fatal(1, "model: edge_step must be positive");
    for (int path = 0; path < 3; path++)
      if ((edge_count[path] - 1) * edge_step > SPAN_MAX - 1)
        $fatal(1, "model: edge table %0d lasts %g periods, over %0d", path, (edge_count[path] - 1) * edge_step, SPAN_MAX - 1);
  endtask

  // edge response: 0 before the edge, linear between table values, 1 after the table

  function automatic real edge_value(input int path, input real t);
    real position;
    int k;
    if (t < 0.0) return 0.0;
    position = t / edge_step;
    k = int'($floor(position));
    if (k >= edge_count[path] - 1)
      return (k == edge_count[path] - 1 && position == k) ? edge_table[path][k] : 1.0;
    return edge_table[path][k] + (position - k) * (edge_table[path][k + 1] - edge_table[path][k]);
  endfunction

  function automatic real edge_area(input int path, input real t);
    real position, fraction;
    int k, last;
    if (t <= 0.0) return 0.0;
    position = t / edge_step;
    last = edge_count[path] - 1;
    k = int'($floor(position));
    if (k >= last) return edge_cumulative[path][last] + t - last * edge_step;
    fraction = position - k;
    return edge_cumulative[path][k]
           + edge_step * fraction * (edge_table[path][k] + 0.5 * fraction * (edge_table[path][k + 1] - edge_table[path][k]));
  endfunction

  task automatic prepare_edges();
    for (int path = 0; path < 3; path++) begin
      edge_cumulative[path][0] = 0.0;
      for (int k = 1; k < edge_count[path]; k++)
        edge_cumulative[path][k] = edge_cumulative[path][k - 1] + 0.5 * edge_step * (edge_table[path][k - 1] + edge_table[path][k]);
    end

    span = 0;
    for (m = 0; m < REACH; m++) begin
      slow_short[m] = (edge_area(SLOW, (m + 1) * h) - edge_area(SLOW, m * h)) / h - 1.0;
      fast_r_short[m] = (edge_area(FAST_R, (m + 1) * h) - edge_area(FAST_R, m * h)) / h - 1.0;
      fast_c_short[m] = edge_value(FAST_C, m * h) - 1.0;
      if (slow_short[m] != 0.0 || fast_r_short[m] != 0.0 || fast_c_short[m] != 0.0) span = m / STEPS + 1;
    end
    history_mask = (2 << span) - 1;
  endtask

  function automatic real bit_level(input int pattern, input int age);
    return pattern[age] ? 1.0 : -1.0;
  endfunction

  // Tabulate v_p = b + sum of (b_k - b_(k-1)) (e_p - 1) over the edges still settling, because a
  // sum over the edges at every step costs several times the rest of the step in Icarus.
  task automatic tabulate_levels();
    integer pattern, step, age, k;
    real change;
    for (pattern = 0; pattern <= history_mask; pattern++)
      for (step = 0; step < STEPS; step++) begin
        k = pattern * STEPS + step;
        slow_level[k] = bit_level(pattern, 0);
        fast_r_level[k] = bit_level(pattern, 0);
        fast_c_start[k] = bit_level(pattern, 0);
        fast_c_end[k] = bit_level(pattern, 0);
        for (age = 0; age < span; age++) begin
          change = bit_level(pattern, age) - bit_level(pattern, age + 1);
          m = step + age * STEPS;
          slow_level[k] += change * slow_short[m];
          fast_r_level[k] += change * fast_r_short[m];
          fast_c_start[k] += change * fast_c_short[m];
          fast_c_end[k] += change * fast_c_short[m + 1];
        end
      end
  endtask

  // step constants and start

  task automatic prepare_steps();
    h = 1.0 / STEPS;
    step_ns = period_s * 1.0e9 / STEPS;
    half_ns = period_s * 0.5e9;
    noise_sigma = noise_density * $sqrt(STEPS / (2.0 * period_s));
    leak1 = h / (2.0 * r1 * gain1);
    leak2 = h / (2.0 * r2 * gain2);

    // Take tau = 0 as no lag, because the exponential forms divide by tau.
    decay1 = tau1 > 0.0 ? $exp(-h / tau1) : 0.0;
    ramp1 = tau1 > 0.0 ? tau1 * (1.0 - decay1) / h : 0.0;
    mean1 = tau1 > 0.0 ? tau1 * (1.0 - ramp1) / h : 0.0;
    decay2 = tau2 > 0.0 ? $exp(-h / tau2) : 0.0;
    ramp2 = tau2 > 0.0 ? tau2 * (1.0 - decay2) / h : 0.0;
  endtask

  task automatic reset_states();
    history = 0;
    history_base = 0;
    since_edge = 0;
    z1 = 0.0;
    x1 = 0.0;
    z2 = -a3;
    w = 0.0;
    y = 0.0;
    noise = 0.0;
    now = 0.0;
    step_index = 0;
    q = 1'b0;
    bs = 1'b0;
  endtask

  // one step of h periods

  task advance();
    // DAC level seen by each path
    m = history_base + since_edge;
    v_slow = slow_level[m];
    v_fast_r = fast_r_level[m];
    c_start = fast_c_start[m];
    c_end = fast_c_end[m];

    // input-referred noise
    if (noise_sigma > 0.0) noise = noise_sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6;

    // first integrator: dz1/dt = (u + n - a1 v_slow - z1 / gain1) / r1
    z1_next = (z1 * (1.0 - leak1) + h * (u + noise - a1 * v_slow) / r1) / (1.0 + leak1);

    // its lag: tau1 dx1/dt = z1 - x1, with z1 linear over the step
    x1_next = z1_next + (x1 - z1) * decay1 - (z1_next - z1) * ramp1;
    x1_mean = 0.5 * (z1 + z1_next) + (x1 - z1) * ramp1 - (z1_next - z1) * mean1;

    // second integrator: dz2/dt = (x1 - a2 v_fast_r - z2 / gain2) / r2
    z2_next = (z2 * (1.0 - leak2) + h * (x1_mean - a2 * v_fast_r) / r2) / (1.0 + leak2);

    // direct step: w = z2 - a3 v_fast_c
    w_start = z2 - a3 * c_start;
    w_next = z2_next - a3 * c_end;

    // its lag: tau2 dy/dt = w - y, with w linear over the step
    y = w_next + (y - w_start) * decay2 - (w_next - w_start) * ramp2;

    z1 = z1_next;
    x1 = x1_next;
    z2 = z2_next;
    w = w_next;
    since_edge++;
    step_index++;
    now = step_index * h;
    -> stepped;
  endtask

  // clock edges

  task check_edge();
    if ($realtime - last_edge_ns > half_ns * (1.0 + CLOCK_TOLERANCE) ||
        $realtime - last_edge_ns < half_ns * (1.0 - CLOCK_TOLERANCE))
      $fatal(1, "model: clock edge %.3f ns after the last one, but period_s gives a half period of %.3f ns",
             $realtime - last_edge_ns, half_ns);
    last_edge_ns = $realtime;
  endtask

  task compare();
    q = y > 0.0;
    -> decided;
  endtask

  task retime();
    if (d !== 1'b0 && d !== 1'b1) $fatal(1, "model: d is %b at the falling edge at %.3f ns", d, $realtime);
    history = ((history << 1) | d) & history_mask;
    history_base = history * STEPS;
    bs = d;
    since_edge = 0;
  endtask

  // run

  initial begin : run
    string file;
    edge_count[SLOW] = 1;
    edge_count[FAST_R] = 1;
    edge_count[FAST_C] = 1;
    edge_table[SLOW][0] = 1.0;
    edge_table[FAST_R][0] = 1.0;
    edge_table[FAST_C][0] = 1.0;
    if ($value$plusargs("params=%s", file)) read_parameters(file);
    check_parameters();
    prepare_steps();
    prepare_edges();
    tabulate_levels();
    reset_states();
    ready = 1;

    // Start the loop at the first rising edge, which is t = 0.
    @(posedge clk);
    last_edge_ns = $realtime;
    compare();

    forever begin
      repeat (HALF - 1) begin
        #(step_ns);
        advance();
      end
      @(negedge clk);
      check_edge();
      advance();
      retime();

      repeat (HALF - 1) begin
        #(step_ns);
        advance();
      end
      @(posedge clk);
      check_edge();
      advance();
      compare();
    end
  end

endmodule

module sdm (
  input  logic clk,
  input  real  u,
  output logic bs
);

  logic q;

  sdm_loop loop (.clk(clk), .u(u), .d(q), .q(q), .bs(bs));

endmodule
