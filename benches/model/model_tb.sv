// Model testbench: conversions of a stimulus, one line a frame

`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 31.25;
  localparam real FULL_SCALE = 1.2;

  // Stimulus, from plusargs
  // +stimulus=conv6|levels|sine|ramp, +frames=N, +levels=FILE (one vd a line), +cycles=N (sine),
  // +level_dbfs=X (sine), +span=X (ramp, share of full scale), +out=FILE, +vdd=X, +vref=X; the model
  // takes +obelisk_params and +obelisk_seed
  string stimulus, out_name, levels_name;
  int    frames, cycles, out_file;
  real   level_dbfs, span, vdd_level, vref_level;

  real        vinp, vinn, vref, vdd, vd;
  logic       clk, start, pd, strike_a, strike_b;
  logic [7:0] code;
  logic       valid, upset;

  obelisk_adc_model dut (
    .vinp, .vinn, .vref, .vdd, .clk, .start, .pd, .strike_a, .strike_b, .code, .valid, .upset
  );

  // Differential input about VDD/2
  // A level a frame, changed a cycle after each sample as in the transistor benches
  real conv6_levels [0:5] = '{-1.10, -0.66, -0.22, 0.22, 0.66, 1.10};
  real levels [$];
  localparam real FIRST_CHANGE = 1328.125;
  localparam real FIRST_SAMPLE = 1287.5;
  localparam real FRAME = 16 * PERIOD;

  localparam int LEVELS = 0, SINE = 1, RAMP = 2;
  int shape;

  function automatic real differential(input real now);
    int  step;
    real amplitude;
    case (shape)
      LEVELS: begin
        step = now < FIRST_CHANGE ? 0 : int'($floor((now - FIRST_CHANGE) / FRAME)) + 1;
        if (step > levels.size() - 1) step = levels.size() - 1;
        return levels[step];
      end
      SINE: begin
        amplitude = FULL_SCALE * $pow(10.0, level_dbfs / 20.0);
        return amplitude * $sin(6.283185307179586 * cycles / (frames * FRAME) * (now - FIRST_SAMPLE) + 0.1);
      end
      default: begin
        if (now < FIRST_SAMPLE) return -span * FULL_SCALE;
        return -span * FULL_SCALE + 2.0 * span * FULL_SCALE * (now - FIRST_SAMPLE) / (frames * FRAME);
      end
    endcase
  endfunction

  // Move the inputs in 50 ps steps while the plates track, and hold them otherwise
  task automatic apply();
    vd = differential($realtime);
    vinp = vdd / 2.0 + vd / 2.0;
    vinn = vdd / 2.0 - vd / 2.0;
  endtask

  always @(posedge dut.track) begin
    while (dut.track) begin
      apply();
      #0.05;
    end
    apply();
  end

  // Bit clock, 32 MHz, rising edges at 6.25 ns + k 31.25 ns
  initial begin
    clk = 1'b0;
    #(6.25);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  // Record each frame as it closes
  real sampled [$];
  int  closed;

  always @(negedge dut.track) if (dut.controller.voted.state == 2'd3) sampled.push_back(vd);

  always @(posedge clk) begin
    if (dut.controller.voted.state == 2'd3 && dut.controller.voted.cycle == 4'd15) begin
      #1;
      $fdisplay(out_file, "%0d %.9f %0d %0d %0d", closed, sampled.pop_front(), code, valid, upset);
      closed++;
    end
  end

  // Read one level a line from +levels
  task automatic read_levels();
    int  file, count;
    real level;
    if (!$value$plusargs("levels=%s", levels_name)) $fatal(1, "model_tb: +levels names no file");
    file = $fopen(levels_name, "r");
    if (file == 0) $fatal(1, "model_tb: can't open %s", levels_name);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", level);
      if (count != 1) $fatal(1, "model_tb: unreadable line in %s", levels_name);
      levels.push_back(level);
    end
    $fclose(file);
    if (levels.size() == 0) $fatal(1, "model_tb: %s holds no level", levels_name);
  endtask

  // Release power-down at 150 ns with START held high, then wait for every frame
  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) stimulus = "conv6";
    if (!$value$plusargs("frames=%d", frames)) frames = 6;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1;
    if (!$value$plusargs("level_dbfs=%f", level_dbfs)) level_dbfs = -0.5;
    if (!$value$plusargs("span=%f", span)) span = 1.02;
    if (!$value$plusargs("vdd=%f", vdd_level)) vdd_level = 1.8;
    if (!$value$plusargs("vref=%f", vref_level)) vref_level = 1.2;
    if (!$value$plusargs("out=%s", out_name)) out_name = "frames.txt";
    if (stimulus == "conv6") begin
      shape = LEVELS;
      foreach (conv6_levels[index]) levels.push_back(conv6_levels[index]);
    end
    else if (stimulus == "levels") begin
      shape = LEVELS;
      read_levels();
    end
    else if (stimulus == "sine") shape = SINE;
    else if (stimulus == "ramp") shape = RAMP;
    else $fatal(1, "model_tb: unknown stimulus %s", stimulus);
    if (shape == LEVELS) frames = levels.size();
    vdd = vdd_level;
    vref = vref_level;
    apply();
    closed = 0;
    out_file = $fopen(out_name, "w");
    if (out_file == 0) $fatal(1, "model_tb: can't write %s", out_name);
    $display("model_tb: %s, %0d frames, VDD %.2f V", stimulus, frames, vdd);

    strike_a = 1'b0;
    strike_b = 1'b0;
    start = 1'b1;
    pd = 1'b1;
    #150 pd = 1'b0;

    // Give up on a stalled run
    fork
      wait (closed == frames);
      #(FIRST_SAMPLE + (frames + 4) * FRAME);
    join_any
    if (closed != frames) $fatal(1, "model_tb: only %0d of %0d frames closed", closed, frames);
    $fclose(out_file);
    $display("model_tb: %0d frames written to %s", closed, out_name);
    $finish;
  end

endmodule
