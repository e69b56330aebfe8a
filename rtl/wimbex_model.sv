// Real-number model of the WIMBEX multiply-by-beta stage and its comparator.
`timescale 1ns/1ps

module wimbex_model (
  input  logic clk,
  input  logic e1_smp,
  input  logic e2_trk,
  input  logic e2_amp,
  input  logic force_dec,
  input  logic fval,
  input  real  vin,
  output logic dec
);

  // PARAMETERS
  localparam int COUNT = 15;
  string names [COUNT] = '{
    "beta", "ref_v", "const_v", "delta2_per_v", "delta3_per_v2", "settle3_per_v2", "sample_noise_v",
    "step_noise_v", "cmp_threshold_v", "cmp_noise_v", "sw_offset_v", "sw_gain", "sw_k2_per_v", "sw_k3_per_v2",
    "memory_v"
  };

  real beta, ref_v, const_v;
  real delta2_per_v, delta3_per_v2, settle3_per_v2;
  real sample_noise_v, step_noise_v, cmp_noise_v, cmp_threshold_v;
  real sw_offset_v, sw_gain, sw_k2_per_v, sw_k3_per_v2;
  real memory_v;

  real values [COUNT];
  bit  seen [COUNT];

  // A missing, repeated, unknown or unparsable name stops the run, so no parameter ever takes a default.
  task automatic load(input string path);
    int    file, words, index, found;
    string line, name, text, extra;
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "wimbex_model: cannot open parameter file %s", path);
    while ($fgets(line, file) > 0) begin
      words = $sscanf(line, "%s %s %s", name, text, extra);
      if (words <= 0 || name.substr(0, 0) == "#") continue;
      if (words != 2) $fatal(1, "wimbex_model: %s: the line of %s is not 'name value'", path, name);

      found = -1;
      for (index = 0; index < COUNT; index++)
        if (names[index] == name) found = index;
      if (found < 0) $fatal(1, "wimbex_model: %s: unknown parameter %s", path, name);
      if (seen[found]) $fatal(1, "wimbex_model: %s: parameter %s given twice", path, name);

      if ($sscanf(text, "%f%s", value, extra) != 1)
        $fatal(1, "wimbex_model: %s: value '%s' of %s is not a number", path, text, name);
      if (value - value != 0.0)
        $fatal(1, "wimbex_model: %s: value '%s' of %s is not finite", path, text, name);
      values[found] = value;
      seen[found] = 1'b1;
    end
    $fclose(file);

    for (index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "wimbex_model: %s: parameter %s is missing", path, names[index]);

    beta            = values[0];
    ref_v           = values[1];
    const_v         = values[2];
    delta2_per_v    = values[3];
    delta3_per_v2   = values[4];
    settle3_per_v2  = values[5];
    sample_noise_v  = values[6];
    step_noise_v    = values[7];
    cmp_threshold_v = values[8];
    cmp_noise_v     = values[9];
    sw_offset_v     = values[10];
    sw_gain         = values[11];
    sw_k2_per_v     = values[12];
    sw_k3_per_v2    = values[13];
    memory_v        = values[14];
  endtask

  // NOISE
  // splitmix64 and Box-Muller rather than $dist_normal, whose integer result would quantize the draws. One
  // stream serves every term in event order, so a seed repeats a run exactly.
  bit          noise;
  logic [63:0] state;
  bit          spare_ready;
  real         spare;

  function real uniform();
    logic [63:0] mixed;
    state = state + 64'h9e3779b97f4a7c15;
    mixed = state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 1.0) * 2.0 ** -53;  // (0, 1], so the logarithm stays finite
  endfunction

  function real gauss(input real sigma);
    real radius, angle;
    if (!noise) return 0.0;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return sigma * spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.14159265358979323846 * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1'b1;
    return sigma * radius * $cos(angle);
  endfunction

  initial begin
    string path;
    longint unsigned seed;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "wimbex_model: no +params=FILE");
    if (!$value$plusargs("noise=%b", noise)) $fatal(1, "wimbex_model: no +noise=0 or +noise=1");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "wimbex_model: no +seed=N");
    load(path);
    state = seed;
    spare_ready = 1'b0;
  end

  // EQUATIONS
  function real switch_error(input real v);
    return sw_offset_v + sw_gain * v + sw_k2_per_v * v * v + sw_k3_per_v2 * v * v * v;
  endfunction

  function real step(input real r, input real s);
    real d;
    d = (beta - 1.0) * r - s * ref_v;
    return beta * r - s * ref_v + const_v + delta2_per_v * r * r + delta3_per_v2 * r * r * r
           + settle3_per_v2 * d * d * d;
  endfunction

  real v_s = 0.0;
  real residue = 0.0;
  real last_sign = 0.0;
  logic decision = 1'b0;

  // S ends at the falling edge that closes phi1 of cycle 0
  always @(negedge clk)
    if (e1_smp) v_s = vin + switch_error(vin) + gauss(sample_noise_v);

  // The phase enables change on this edge by nonblocking assignment, so e2_trk and e2_amp still name the
  // phi2 that has just ended. dec is the latch output that drove the reference switches during that phi2.
  // Each P after an H carries memory_v times the decision of the P before, from the charge that Cs's bottom
  // plate brings from the reference into H. P1 follows the held T and has none.
  always @(posedge clk)
    if (e2_trk || e2_amp) begin
      if (e2_trk) begin
        residue = v_s;
        last_sign = 0.0;
      end else begin
        residue = step(residue, dec ? 1.0 : -1.0) + memory_v * last_sign + gauss(step_noise_v);
        last_sign = dec ? 1.0 : -1.0;
      end
      decision = residue + gauss(cmp_noise_v) > cmp_threshold_v;
    end

  // DECISION LATCH
  initial dec = 1'b0;

  always @(clk or force_dec or fval or decision)
    if (clk) dec <= force_dec ? fval : decision;

endmodule
