// Controller upset bench around the model

`timescale 1ns / 1ps

module upset_tb;

  import sar_controller_types::*;

  localparam real PERIOD = 31.25;
  localparam real VDD = 1.8;
  localparam real VREF = 1.2;
  localparam real LSB = 2.0 * VREF / 256.0;
  localparam int  FRAME = 16;
  localparam int  COPIES = 3;
  localparam int  WIDTH = $bits(registers_t);

  // Scenario, in edges after the power-down release
  // START rises after a few idle cycles, and is then held, so frames 1 to 4 follow each other.
  // Frame 1 catches strikes at the MSB and at bit 3 and takes a repeated disagreement at bit 5 as
  // offset, frame 2 runs out of spare cycles, and frames 3 and 4 are plain.
  localparam int START_EDGE = 39;
  localparam int FRAMES = 4;
  localparam int LAST_EDGE = START_EDGE + FRAMES * FRAME;
  localparam int INJECT_EDGES = START_EDGE + (FRAMES - 1) * FRAME;

  // Input code, strikes (bit c acts in cycle c) and the unstruck run's close of each frame
  int          input_code [1:FRAMES] = '{130, 77, 45, 200};
  logic [15:0] strikes_a [1:FRAMES] = '{16'b0000_0001_0000_0100, 16'b0101_0101_0101_0100, 16'd0, 16'd0};
  logic [15:0] strikes_b [1:FRAMES] = '{16'b0000_0010_0110_0000, 16'd0, 16'd0, 16'd0};
  int          expected_code [1:FRAMES] = '{130, 0, 45, 200};
  logic        expected_valid [1:FRAMES] = '{1'b1, 1'b0, 1'b1, 1'b1};
  logic        expected_upset [1:FRAMES] = '{1'b1, 1'b1, 1'b0, 1'b0};

  real        vinp, vinn, vref, vdd;
  logic       clk, start, pd, strike_a, strike_b;
  logic [7:0] code;
  logic       valid, upset;

  // Each frame's input is set at least a cycle before its sample and tracking takes 1 ns here, so
  // tracking steps of a whole cycle give the samples that short steps give, in far fewer events.
  obelisk_adc_model #(.TRACK_STEP_NS(PERIOD)) dut (
    .vinp, .vinn, .vref, .vdd, .clk, .start, .pd, .strike_a, .strike_b, .code, .valid, .upset
  );

  // Bit clock, 32 MHz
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

  // Frame and cycle of an edge; edges before the first frame belong to frame 0
  function automatic int frame_of(input int edge_number);
    if (edge_number < START_EDGE) return 0;
    return (edge_number - START_EDGE) / FRAME + 1;
  endfunction

  function automatic int cycle_of(input int edge_number);
    if (edge_number < START_EDGE) return 0;
    return (edge_number - START_EDGE) % FRAME;
  endfunction

  // Frame whose pins an edge shows; a frame's close edge still counts as its own
  function automatic int shown_frame(input int edge_number);
    if (edge_number <= START_EDGE) return 0;
    return (edge_number - START_EDGE - 1) / FRAME + 1;
  endfunction

  // Register that holds a bit of the copy
  localparam int REGISTERS = 19;
  string register_names [0:REGISTERS-1] = '{
    "sync", "state", "wake_count", "cycle", "pending", "bit_index", "mode", "spares", "first_da", "caught",
    "failed", "done", "track", "cmp_en", "dac", "dac_n", "code", "valid", "upset"};

  function automatic int register_of(input int bit_index);
    registers_t probe;
    probe = '0;
    probe[bit_index] = 1'b1;
    if (probe.sync != 0) return 0;
    if (probe.state != 0) return 1;
    if (probe.wake_count != 0) return 2;
    if (probe.cycle != 0) return 3;
    if (probe.pending != 0) return 4;
    if (probe.bit_index != 0) return 5;
    if (probe.mode != 0) return 6;
    if (probe.spares != 0) return 7;
    if (probe.first_da != 0) return 8;
    if (probe.caught != 0) return 9;
    if (probe.failed != 0) return 10;
    if (probe.done != 0) return 11;
    if (probe.track != 0) return 12;
    if (probe.cmp_en != 0) return 13;
    if (probe.dac != 0) return 14;
    if (probe.dac_n != 0) return 15;
    if (probe.code != 0) return 16;
    if (probe.valid != 0) return 17;
    if (probe.upset != 0) return 18;
    $fatal(1, "upset: bit %0d of the registers belongs to no register", bit_index);
    return 0;
  endfunction

  // Lowest bit of a register, plus an offset
  function automatic int bit_of(input string register_name, input int offset);
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      if (register_names[register_of(bit_index)] == register_name) return bit_index + offset;
    $fatal(1, "upset: no register %s", register_name);
    return 0;
  endfunction

  // Flip one bit of one copy
  // A forced and released variable keeps its value until the copy's next load.
  registers_t flipped;

  task automatic flip(input int copy_index, input int bit_index);
    case (copy_index)
      0: begin
        flipped = dut.controller.now[0];
        flipped[bit_index] = ~flipped[bit_index];
        force dut.controller.copies[0].copy.now = flipped;
        release dut.controller.copies[0].copy.now;
      end
      1: begin
        flipped = dut.controller.now[1];
        flipped[bit_index] = ~flipped[bit_index];
        force dut.controller.copies[1].copy.now = flipped;
        release dut.controller.copies[1].copy.now;
      end
      default: begin
        flipped = dut.controller.now[2];
        flipped[bit_index] = ~flipped[bit_index];
        force dut.controller.copies[2].copy.now = flipped;
        release dut.controller.copies[2].copy.now;
      end
    endcase
  endtask

  function automatic logic copies_differ();
    return dut.controller.now[0] !== dut.controller.now[1] || dut.controller.now[1] !== dut.controller.now[2];
  endfunction

  // Outputs of the unstruck run 1 ns and 12 ns after each edge, and pins of the last run
  logic [9:0]  pins_seen [0:LAST_EDGE][0:1];
  logic [9:0]  last_pins [0:LAST_EDGE][0:1];
  logic [17:0] analog_seen [0:LAST_EDGE][0:1];
  registers_t  state_seen [0:LAST_EDGE];

  function automatic logic [9:0] pins();
    return {code, valid, upset};
  endfunction

  function automatic logic [17:0] analog();
    return {dut.track, dut.cmp_en, dut.dac, dut.dac_n};
  endfunction

  int wrong_frames, pin_looks, analog_looks;
  logic repaired;
  logic [FRAMES:0] frames_wrong;

  task automatic look(input int inject_edge, input int edge_number, input int moment);
    last_pins[edge_number][moment] = pins();
    if (inject_edge < 0) begin
      pins_seen[edge_number][moment] = pins();
      analog_seen[edge_number][moment] = analog();
      if (moment == 0) state_seen[edge_number] = dut.controller.now[0];
    end else if (edge_number > inject_edge || (edge_number == inject_edge && moment == 1)) begin
      if (pins() !== pins_seen[edge_number][moment]) begin
        pin_looks++;
        frames_wrong[shown_frame(edge_number)] = 1'b1;
      end
      if (analog() !== analog_seen[edge_number][moment]) analog_looks++;
    end
  endtask

  // Run the scenario from power-down
  // Each run asserts power-down for two cycles, releases it early in a low phase and runs edge by edge
  // up to last_edge. One bit of each copy in copy_mask is flipped 5 ns after edge inject_edge.
  // A negative inject_edge runs unstruck and records what it sees.
  task automatic run(input int inject_edge, input logic [COPIES-1:0] copy_mask, input int bit_index,
                     input int last_edge);
    int edge_number, frame;
    pd = 1'b1;
    start = 1'b0;
    strike_a = 1'b0;
    strike_b = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #1;
    pd = 1'b0;
    frames_wrong = '0;
    pin_looks = 0;
    analog_looks = 0;
    repaired = 1'b1;

    for (edge_number = 0; edge_number <= last_edge; edge_number++) begin
      if (edge_number > 0) begin
        @(posedge clk);
        #1;
      end

      // Drive the next cycle
      frame = frame_of(edge_number);
      start = edge_number + 1 >= START_EDGE;
      if (frame >= 1 && frame <= FRAMES) begin
        strike_a = strikes_a[frame][cycle_of(edge_number)];
        strike_b = strikes_b[frame][cycle_of(edge_number)];
      end else begin
        strike_a = 1'b0;
        strike_b = 1'b0;
      end
      if (frame_of(edge_number + 1) >= 1 && frame_of(edge_number + 1) <= FRAMES)
        set_input((input_code[frame_of(edge_number + 1)] - 127.5) * LSB);

      // Compare with the unstruck run, or record it, once after the edge and once after the flip
      look(inject_edge, edge_number, 0);
      #4;
      if (edge_number == inject_edge)
        for (int copy_index = 0; copy_index < COPIES; copy_index++)
          if (copy_mask[copy_index]) flip(copy_index, bit_index);
      #7;
      look(inject_edge, edge_number, 1);
      if (edge_number == inject_edge && !copies_differ())
        $fatal(1, "upset: the flip of bit %0d after edge %0d left the copies equal", bit_index, inject_edge);
      if (inject_edge >= 0 && edge_number == inject_edge + 2 && copies_differ()) repaired = 1'b0;
    end

    wrong_frames = 0;
    for (int index = 0; index <= FRAMES; index++) if (frames_wrong[index]) wrong_frames++;
  endtask

  task automatic set_input(input real level);
    vinp = vdd / 2.0 + level / 2.0;
    vinn = vdd / 2.0 - level / 2.0;
  endtask

  // End of the frame after the struck one, where an injection's run stops
  function automatic int stop_edge(input int inject_edge);
    int frame;
    frame = frame_of(inject_edge);
    if (frame < 1) frame = 1;
    return START_EDGE + (frame + 1) * FRAME;
  endfunction

  // Check that the unstruck run shows the scenario
  task automatic check_scenario();
    int close_edge, problems;
    logic [7:0] shown_code;
    logic shown_valid, shown_upset;
    registers_t opening, waiting, seen;
    logic live_mode, live_spares, live_first_da, live_caught, live_failed, idle_seen, waking_seen;
    problems = 0;
    for (int frame = 1; frame <= FRAMES; frame++) begin
      close_edge = START_EDGE + frame * FRAME;
      {shown_code, shown_valid, shown_upset} = pins_seen[close_edge][0];
      $display("upset: unstruck frame %0d closes at edge %0d with CODE %0d, VALID %b, UPSET %b",
               frame, close_edge, shown_code, shown_valid, shown_upset);
      if (shown_valid !== expected_valid[frame] || shown_upset !== expected_upset[frame]
          || (expected_valid[frame] && shown_code !== 8'(expected_code[frame]))) begin
        $display("upset: frame %0d should close with CODE %0d, VALID %b, UPSET %b", frame,
                 expected_code[frame], expected_valid[frame], expected_upset[frame]);
        problems++;
      end
    end
    opening = state_seen[START_EDGE];
    waiting = state_seen[START_EDGE - 1];
    if (opening.state !== CONVERTING || opening.cycle !== 4'd0 || waiting.state !== IDLE) begin
      $display("upset: frame 1 does not begin at edge %0d from idle", START_EDGE);
      problems++;
    end

    // Every re-decision register must hold a value other than its reset value at some injection
    live_mode = 1'b0; live_spares = 1'b0; live_first_da = 1'b0; live_caught = 1'b0; live_failed = 1'b0;
    idle_seen = 1'b0; waking_seen = 1'b0;
    for (int edge_number = 0; edge_number < INJECT_EDGES; edge_number++) begin
      seen = state_seen[edge_number];
      live_mode |= seen.mode == THIRD;
      live_spares |= seen.spares >= 3'd4;
      live_first_da |= seen.first_da;
      live_caught |= seen.caught;
      live_failed |= seen.failed;
      idle_seen |= seen.state == IDLE;
      waking_seen |= seen.state == WAKING;
    end
    if (!(live_mode && live_spares && live_first_da && live_caught && live_failed && idle_seen && waking_seen)) begin
      $display("upset: the scenario leaves a register idle (mode %b, spares %b, first_da %b, caught %b, failed %b, idle %b, waking %b)",
               live_mode, live_spares, live_first_da, live_caught, live_failed, idle_seen, waking_seen);
      problems++;
    end
    if (problems != 0) $fatal(1, "upset: the unstruck run does not show the scenario");
  endtask

  // Two copies of one bit, flipped in the same cycle
  task automatic double_flip(input string register_name, input int offset, input int inject_edge);
    string outcome, copies, when;
    int bit_index;
    logic [7:0] shown_code, struck_code;
    logic shown_valid, shown_upset, struck_valid, struck_upset;
    int close_edge;
    bit_index = bit_of(register_name, offset);
    run(inject_edge, 3'b011, bit_index, LAST_EDGE);
    outcome = "";
    for (int frame = 1; frame <= FRAMES; frame++) begin
      close_edge = START_EDGE + frame * FRAME;
      if (close_edge <= inject_edge) continue;
      {shown_code, shown_valid, shown_upset} = pins_seen[close_edge][0];
      {struck_code, struck_valid, struck_upset} = last_pins[close_edge][0];
      if ({struck_code, struck_valid, struck_upset} !== pins_seen[close_edge][0])
        outcome = {outcome, $sformatf(" frame %0d CODE %0d VALID %b UPSET %b for CODE %0d VALID %b UPSET %b;",
                                      frame, struck_code, struck_valid, struck_upset, shown_code, shown_valid,
                                      shown_upset)};
    end
    if (outcome == "") outcome = " every close as unstruck;";
    if (repaired) copies = "agree";
    else copies = "differ";
    if (frame_of(inject_edge) == 0) when = $sformatf("wake-up, edge %0d after the release", inject_edge);
    else when = $sformatf("frame %0d, cycle %0d", frame_of(inject_edge), cycle_of(inject_edge));
    $display("double: %s[%0d] | %s | %s | %0d | %s", register_name, offset, when,
             outcome.substr(1, outcome.len() - 2), pin_looks, copies);
  endtask

  // Inject every bit of every copy after every edge up to the end of frame 3
  int injections, wrong_words, unrepaired, analog_changes;
  int register_injections [0:REGISTERS-1];
  int register_wrong [0:REGISTERS-1];
  int register_unrepaired [0:REGISTERS-1];
  int register_index;

  initial begin
    vref = VREF;
    vdd = VDD;
    set_input(0.0);
    pd = 1'b1;
    start = 1'b0;
    strike_a = 1'b0;
    strike_b = 1'b0;
    #150;

    $display("upset: unstruck run, %0d register bits in each of %0d copies", WIDTH, COPIES);
    run(-1, '0, 0, LAST_EDGE);
    check_scenario();

    injections = 0;
    for (int index = 0; index < REGISTERS; index++) begin
      register_injections[index] = 0;
      register_wrong[index] = 0;
      register_unrepaired[index] = 0;
    end
    wrong_words = 0;
    unrepaired = 0;
    analog_changes = 0;
    for (int inject_edge = 0; inject_edge < INJECT_EDGES; inject_edge++) begin
      for (int copy_index = 0; copy_index < COPIES; copy_index++) begin
        for (int bit_index = 0; bit_index < WIDTH; bit_index++) begin
          register_index = register_of(bit_index);
          run(inject_edge, 3'(1 << copy_index), bit_index, stop_edge(inject_edge));
          injections++;
          wrong_words += wrong_frames;
          analog_changes += analog_looks;
          register_injections[register_index]++;
          register_wrong[register_index] += wrong_frames;
          if (!repaired) begin
            unrepaired++;
            register_unrepaired[register_index]++;
          end
          if (wrong_frames != 0 || !repaired)
            $display("upset: copy %0d of %s (bit %0d) after edge %0d, frame %0d cycle %0d: %0d wrong frames, copies %0s",
                     copy_index, register_names[register_index], bit_index, inject_edge, frame_of(inject_edge),
                     cycle_of(inject_edge), wrong_frames, repaired ? "agree" : "differ");
        end
      end
      if (inject_edge % FRAME == 0)
        $display("upset: injected after edge %0d, %0d injections so far", inject_edge, injections);
    end

    // Summarise by register
    for (int index = 0; index < REGISTERS; index++)
      $display("upset: %-10s %5d injections, %0d wrong frames, %0d unrepaired", register_names[index],
               register_injections[index], register_wrong[index], register_unrepaired[index]);

    // Record double flips in a few registers
    // Each line gives the register bit, when it is flipped, the closes that differ, the looks at
    // which the pins differ and whether the copies agree two edges later.
    double_flip("state", 1, 10);
    double_flip("wake_count", 4, 20);
    double_flip("mode", 0, START_EDGE + 2);
    double_flip("first_da", 0, START_EDGE + 8);
    double_flip("spares", 0, START_EDGE + 5);
    double_flip("spares", 2, START_EDGE + FRAME + 10);
    double_flip("failed", 0, START_EDGE + FRAME + 14);
    double_flip("bit_index", 0, START_EDGE + 2 * FRAME + 4);
    double_flip("cycle", 3, START_EDGE + 2 * FRAME + 2);
    double_flip("dac", 6, START_EDGE + 2 * FRAME + 5);
    double_flip("code", 7, START_EDGE + 2 * FRAME + 3);
    double_flip("valid", 0, START_EDGE + 3 * FRAME);

    $display("injections = %0d", injections);
    $display("wrong_words = %0d", wrong_words);
    $display("unrepaired = %0d", unrepaired);
    $display("analog_output_changes = %0d", analog_changes);
    $finish;
  end

endmodule
