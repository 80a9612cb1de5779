// Obelisk-Twin real-number model

`timescale 1ns / 1ps

module obelisk_adc_model #(
  parameter string PARAMETERS = "obelisk_model.params",
  parameter int    SEED = 1,
  // Tracking is stepped exactly for an input held over each step, so a bench whose inputs change
  // only between frames can take long steps.
  parameter real   TRACK_STEP_NS = 0.1
) (
  input  real        vinp,
  input  real        vinn,
  input  real        vref,
  input  real        vdd,
  input  logic       clk,
  input  logic       start,
  input  logic       pd,
  input  logic       strike_a,
  input  logic       strike_b,
  output logic [7:0] code,
  output logic       valid,
  output logic       upset
);

  localparam int    BITS = 8;
  localparam int    MAX_POINTS = 16;
  localparam real   BOLTZMANN = 1.380649e-23;

  // Parameters from the block benches of one corner
  real vcm_ratio;                        // VCM / VDD, cm_divider
  real weight_p [0:BITS];                // top-plate volts per bottom-plate volt, index BITS is the dummy
  real weight_n [0:BITS];
  real capacitance_p, capacitance_n;     // top-plate capacitance of each side, F
  real temperature_k;
  int  track_points;
  real track_v [0:MAX_POINTS-1];         // input level, V
  real track_tau_p [0:MAX_POINTS-1];     // tracking time constant of each side, ns
  real track_tau_n [0:MAX_POINTS-1];
  real trip_a, trip_b;                   // TOPP - TOPN at which each comparator flips, V
  real t0_a, t0_b;                       // decision delay at large overdrive, ns
  real tau_a, tau_b;                     // regeneration time constant, ns
  real v0_a, v0_b;                       // overdrive above which the delay is t0, V
  real noise_a, noise_b;                 // input-referred noise, V rms

  // Read the parameter file, one "name value" pair a line
  // A plusarg can name the file and the seed in place of the parameters.
  localparam real UNSET = -1.0e30;
  string path;
  int    seed;

  function automatic bit unset(input real value);
    return value <= UNSET;
  endfunction

  initial begin : read_parameters
    int    file, count, index, loaded;
    string name;
    real   value;

    if (!$value$plusargs("obelisk_params=%s", path)) path = PARAMETERS;
    if (!$value$plusargs("obelisk_seed=%d", seed)) seed = SEED;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: can't open %s", path);
    track_points = 0;
    loaded = 0;
    vcm_ratio = UNSET; capacitance_p = UNSET; capacitance_n = UNSET; temperature_k = UNSET;
    trip_a = UNSET; trip_b = UNSET; t0_a = UNSET; t0_b = UNSET; tau_a = UNSET; tau_b = UNSET;
    v0_a = UNSET; v0_b = UNSET; noise_a = UNSET; noise_b = UNSET;
    for (int index = 0; index <= BITS; index++) begin
      weight_p[index] = UNSET;
      weight_n[index] = UNSET;
    end
    for (int index = 0; index < MAX_POINTS; index++) begin
      track_v[index] = UNSET;
      track_tau_p[index] = UNSET;
      track_tau_n[index] = UNSET;
    end
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "model: unreadable line in %s", path);
      loaded++;
      if (name == "vcm_ratio") vcm_ratio = value;
      else if (name == "capacitance_p") capacitance_p = value;
      else if (name == "capacitance_n") capacitance_n = value;
      else if (name == "temperature_k") temperature_k = value;
      else if (name == "trip_a") trip_a = value;
      else if (name == "trip_b") trip_b = value;
      else if (name == "t0_a") t0_a = value;
      else if (name == "t0_b") t0_b = value;
      else if (name == "tau_a") tau_a = value;
      else if (name == "tau_b") tau_b = value;
      else if (name == "v0_a") v0_a = value;
      else if (name == "v0_b") v0_b = value;
      else if (name == "noise_a") noise_a = value;
      else if (name == "noise_b") noise_b = value;
      else if ($sscanf(name, "weight_p%d", index) == 1 && index <= BITS) weight_p[index] = value;
      else if ($sscanf(name, "weight_n%d", index) == 1 && index <= BITS) weight_n[index] = value;
      else if ($sscanf(name, "track_v%d", index) == 1 && index < MAX_POINTS) begin
        track_v[index] = value;
        if (index + 1 > track_points) track_points = index + 1;
      end
      else if ($sscanf(name, "track_tau_p%d", index) == 1 && index < MAX_POINTS) track_tau_p[index] = value;
      else if ($sscanf(name, "track_tau_n%d", index) == 1 && index < MAX_POINTS) track_tau_n[index] = value;
      else $fatal(1, "model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);

    // Refuse a file that leaves a parameter out
    if (track_points < 2) $fatal(1, "model: %s holds fewer than two tracking points", path);
    if (unset(vcm_ratio) || unset(capacitance_p) || unset(capacitance_n) || unset(temperature_k)
        || unset(trip_a) || unset(trip_b) || unset(t0_a) || unset(t0_b) || unset(tau_a) || unset(tau_b)
        || unset(v0_a) || unset(v0_b) || unset(noise_a) || unset(noise_b))
      $fatal(1, "model: %s leaves out a plate, comparator or noise parameter", path);
    for (int index = 0; index <= BITS; index++)
      if (unset(weight_p[index]) || unset(weight_n[index])) $fatal(1, "model: %s leaves out weight %0d", path, index);
    for (int index = 0; index < track_points; index++)
      if (unset(track_v[index]) || unset(track_tau_p[index]) || unset(track_tau_n[index]))
        $fatal(1, "model: %s leaves out tracking point %0d", path, index);
    $display("model: %0d parameters from %s", loaded, path);
  end

  // Draw a standard normal number (Box-Muller)
  function automatic real uniform();
    return (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // Interpolate a tracking time constant at an input level
  function automatic real tau_at(input real level, input bit side_n);
    int  point;
    real share;
    point = 0;
    while (point < track_points - 2 && level > track_v[point + 1]) point++;
    share = (level - track_v[point]) / (track_v[point + 1] - track_v[point]);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    if (side_n)
      return track_tau_n[point] + share * (track_tau_n[point + 1] - track_tau_n[point]);
    return track_tau_p[point] + share * (track_tau_p[point + 1] - track_tau_p[point]);
  endfunction

  // Controller
  // CLK is gated by PD at the pin, as in clock_gen.
  logic       clk_int, track, cmp_en, da, db;
  logic [7:0] dac, dac_n;

  assign clk_int = clk & ~pd;

  sar_controller controller (
    .clk    (clk_int),
    .pd     (pd),
    .start  (start),
    .da     (da),
    .db     (db),
    .track  (track),
    .cmp_en (cmp_en),
    .dac    (dac),
    .dac_n  (dac_n),
    .code   (code),
    .valid  (valid),
    .upset  (upset)
  );

  // Track the inputs on the bottom plates
  // dv/dt = (vin - v) / tau(vin), stepped exactly over each short interval. A track starts from
  // mid-reference, because 62.5 ns at a tau under 8 ns leaves no trace of the last word.
  real bottom_p, bottom_n, sample_p, sample_n, stepped_at;

  initial begin
    bottom_p = 0.0;
    bottom_n = 0.0;
    sample_p = 0.0;
    sample_n = 0.0;
    stepped_at = 0.0;
  end

  function automatic void follow(input real now);
    real interval;
    interval = now - stepped_at;
    bottom_p = vinp + (bottom_p - vinp) * $exp(-interval / tau_at(vinp, 1'b0));
    bottom_n = vinn + (bottom_n - vinn) * $exp(-interval / tau_at(vinn, 1'b1));
    stepped_at = now;
  endfunction

  always @(posedge track) begin
    bottom_p = vref / 2.0;
    bottom_n = vref / 2.0;
    stepped_at = $realtime;
    while (track) begin
      #(TRACK_STEP_NS);
      if (track) follow($realtime);
    end
  end

  // Sample when the top plates open, with the kT/C noise of each side
  // The top plate takes kT/C of its whole capacitance, which the attenuation (the sum of the
  // weights) refers back to the input.
  function automatic real attenuation(input bit side_n);
    real sum;
    sum = 0.0;
    for (int index = 0; index <= BITS; index++) sum += side_n ? weight_n[index] : weight_p[index];
    return sum;
  endfunction

  always @(negedge track) begin
    follow($realtime);
    sample_p = bottom_p + normal() * $sqrt(BOLTZMANN * temperature_k / capacitance_p) / attenuation(1'b0);
    sample_n = bottom_n + normal() * $sqrt(BOLTZMANN * temperature_k / capacitance_n) / attenuation(1'b1);
  end

  // Top plates for the present DAC word
  // Each plate moves from VCM by its weights times the bottom-plate steps since the sample. The P
  // side drives VREF for a set bit and its dummy to VSS; the N side is the complement.
  function automatic real top_p();
    real plate;
    plate = vcm_ratio * vdd + weight_p[BITS] * (0.0 - sample_p);
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      plate += weight_p[bit_index] * ((dac[bit_index] ? vref : 0.0) - sample_p);
    return plate;
  endfunction

  function automatic real top_n();
    real plate;
    plate = vcm_ratio * vdd + weight_n[BITS] * (vref - sample_n);
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      plate += weight_n[bit_index] * ((dac[bit_index] ? 0.0 : vref) - sample_n);
    return plate;
  endfunction

  // Decision delay, t0 + tau ln(V0 / |overdrive|) below V0
  function automatic real delay(input real overdrive, input real t0, input real tau, input real v0);
    real size;
    size = overdrive < 0.0 ? -overdrive : overdrive;
    if (size >= v0) return t0;
    if (size < 1e-30) size = 1e-30;
    return t0 + tau * $ln(v0 / size);
  endfunction

  // Evaluate while the bit clock is low
  // Each comparator decides on TOPP - TOPN less its trip point plus its own noise, and its SR
  // latch takes the decision after the delay. A decision that has not resolved by the read edge
  // leaves the latch holding the previous bit, as in the transistor circuit. A strike input
  // inverts that comparator's decision for the cycle.
  real  difference, overdrive_a, overdrive_b;
  logic decision_a, decision_b;
  int   phase;

  initial begin
    da = 1'b0;
    db = 1'b0;
    phase = 0;
  end

  always @(posedge pd) begin
    da = 1'b0;
    db = 1'b0;
  end

  always @(negedge clk_int) begin
    phase++;
    if (cmp_en) begin
      difference = top_p() - top_n();
      overdrive_a = difference - trip_a + noise_a * normal();
      overdrive_b = difference - trip_b + noise_b * normal();
      decision_a = (overdrive_a > 0.0) ^ strike_a;
      decision_b = (overdrive_b > 0.0) ^ strike_b;
      fork
        latch_a(phase, delay(overdrive_a, t0_a, tau_a, v0_a), decision_a);
        latch_b(phase, delay(overdrive_b, t0_b, tau_b, v0_b), decision_b);
      join_none
    end
  end

  task automatic latch_a(input int evaluation, input real wait_ns, input logic decision);
    #(wait_ns);
    if (phase == evaluation && !clk_int && !pd) da = decision;
  endtask

  task automatic latch_b(input int evaluation, input real wait_ns, input logic decision);
    #(wait_ns);
    if (phase == evaluation && !clk_int && !pd) db = decision;
  endtask

endmodule
