// Controller testbench around the model

`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 31.25;
  localparam real VDD = 1.8;
  localparam real VREF = 1.2;
  localparam real LSB = 2.0 * VREF / 256.0;
  localparam int  FRAME_START = 35;
  localparam int  FRAME = 16;

  real        vinp, vinn, vref, vdd, vd;
  logic       clk, start, pd, strike_a, strike_b;
  logic [7:0] code;
  logic       valid, upset;

  obelisk_adc_model dut (
    .vinp, .vinn, .vref, .vdd, .clk, .start, .pd, .strike_a, .strike_b, .code, .valid, .upset
  );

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

  // Count failed checks by case
  string      case_name;
  int         failures, case_failures, frame_number, edge_number;
  logic [7:0] held_code;
  logic       held_upset, hold_start;

  task automatic fail(input string what);
    failures++;
    case_failures++;
    $display("  %s: frame %0d, edge %0d after release: %s", case_name, frame_number, edge_number, what);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
  endtask

  task automatic end_case();
    if (case_failures == 0) $display("case %s: pass", case_name);
    else $display("case %s: FAIL, %0d failed checks", case_name, case_failures);
  endtask

  task automatic expect_bit(input string name, input logic actual, input logic expected);
    if (actual !== expected) fail($sformatf("%s %b, expected %b", name, actual, expected));
  endtask

  task automatic expect_code(input logic [7:0] actual, input logic [7:0] expected);
    if (actual !== expected) fail($sformatf("CODE %0d, expected %0d", actual, expected));
  endtask

  // Check that the outputs hold between frame closes, with VALID low
  task automatic expect_quiet();
    expect_bit("VALID", valid, 1'b0);
    expect_code(code, held_code);
    expect_bit("UPSET", upset, held_upset);
  endtask

  // Build strike masks and inputs at code centres
  function automatic logic [15:0] in_cycle(input int cycle);
    return 16'd1 << cycle;
  endfunction

  function automatic real centre_of(input int target);
    return (target - 127.5) * LSB;
  endfunction

  task automatic set_input(input real level);
    vd = level;
    vinp = vdd / 2.0 + level / 2.0;
    vinn = vdd / 2.0 - level / 2.0;
  endtask

  task automatic next_edge();
    @(posedge clk);
    #1;
    edge_number++;
  endtask

  // Run one frame from just after its first edge, and check every edge up to its close
  // Bit c of a mask acts in cycle c. A strike inverts that comparator's decision in the low phase
  // of cycle c, and a START bit holds START through cycle c, so that the next edge samples it.
  task automatic run_frame(input real level, input logic [15:0] strikes_a, input logic [15:0] strikes_b,
                           input logic [15:0] starts, input logic word, input logic [7:0] expected_code,
                           input logic expected_upset);
    frame_number++;
    set_input(level);
    strike_a = strikes_a[0];
    strike_b = strikes_b[0];
    start = hold_start | starts[0];

    for (int cycle = 1; cycle < FRAME; cycle++) begin
      next_edge();
      strike_a = strikes_a[cycle];
      strike_b = strikes_b[cycle];
      start = hold_start | starts[cycle];
      expect_quiet();
    end

    // Close the frame
    next_edge();
    strike_a = 1'b0;
    strike_b = 1'b0;
    start = hold_start;
    expect_bit("VALID", valid, word);
    expect_code(code, word ? expected_code : held_code);
    expect_bit("UPSET", upset, expected_upset);
    held_code = code;
    held_upset = upset;
  endtask

  // Run idle cycles, in which no frame closes
  task automatic run_idle(input int cycles);
    repeat (cycles) begin
      next_edge();
      expect_quiet();
    end
  endtask

  // Release power-down in a low phase and check the outputs up to the first frame's first edge
  // START is pulsed so that the edge numbered start_edge samples it, or not at all for 0.
  task automatic wake_up(input int start_edge);
    @(negedge clk);
    #5;
    held_code = 8'd0;
    held_upset = 1'b0;
    edge_number = 0;
    start = hold_start | (start_edge == 1);
    pd = 1'b0;
    for (int edge_index = 1; edge_index <= FRAME_START; edge_index++) begin
      next_edge();
      start = hold_start | (edge_index + 1 == start_edge);
      expect_quiet();
    end
  endtask

  // Assert power-down mid-cycle and check that the outputs clear before the next edge
  task automatic power_down();
    #9;
    pd = 1'b1;
    #0.5;
    expect_code(code, 8'd0);
    expect_bit("VALID", valid, 1'b0);
    expect_bit("UPSET", upset, 1'b0);
    held_code = 8'd0;
    held_upset = 1'b0;
  endtask

  // Keep power-down with CLK running, switches open and the comparators off
  task automatic hold_power_down(input int cycles);
    repeat (cycles) begin
      next_edge();
      expect_quiet();
      expect_bit("track", dut.track, 1'b0);
      expect_bit("cmp_en", dut.cmp_en, 1'b0);
    end
  endtask

  // Cases
  // Input 130 (1000 0010) takes its MSB decision in cycle 2 with DA = DB = 0 when unstruck, so a
  // strike of A gives (1,0) there, a strike of B (0,1) and a strike of both (1,1). A wrong MSB of 0
  // leaves the lower bits at 1, which gives 127.
  localparam int BASE = 130;
  localparam logic [15:0] NONE = 16'd0;

  logic [15:0] spares_used;

  initial begin
    failures = 0;
    frame_number = 0;
    edge_number = 0;
    held_code = 8'd0;
    held_upset = 1'b0;
    vref = VREF;
    vdd = VDD;
    set_input(0.0);
    strike_a = 1'b0;
    strike_b = 1'b0;
    hold_start = 1'b0;
    start = 1'b0;
    pd = 1'b1;
    #150;

    // A single START during wake-up is kept (DR-8)
    begin_case("start_at_cycle_5");
    wake_up(5);
    run_frame(centre_of(77), NONE, NONE, NONE, 1'b1, 8'd77, 1'b0);
    run_idle(20);
    end_case();

    // A START pulse while idle begins a frame at the edge that samples it
    begin_case("start_pulse_while_idle");
    start = 1'b1;
    next_edge();
    start = 1'b0;
    expect_quiet();
    run_frame(centre_of(200), NONE, NONE, in_cycle(5), 1'b1, 8'd200, 1'b0);
    end_case();

    // A START pulse during a frame is kept for the next one, and only one frame follows
    begin_case("start_pulse_during_frame");
    run_frame(centre_of(33), NONE, NONE, NONE, 1'b1, 8'd33, 1'b0);
    run_idle(40);
    end_case();

    // START held high from power-down converts every 16 clocks, and a first word of 0 shows VALID (DR-5)
    begin_case("start_held_high");
    power_down();
    hold_start = 1'b1;
    start = 1'b1;
    hold_power_down(4);
    wake_up(0);
    run_frame(-1.3, NONE, NONE, NONE, 1'b1, 8'd0, 1'b0);
    run_frame(centre_of(1), NONE, NONE, NONE, 1'b1, 8'd1, 1'b0);
    run_frame(centre_of(254), NONE, NONE, NONE, 1'b1, 8'd254, 1'b0);
    run_frame(1.3, NONE, NONE, NONE, 1'b1, 8'd255, 1'b0);
    end_case();

    begin_case("every_code");
    for (int target = 0; target < 256; target++)
      run_frame(centre_of(target), NONE, NONE, NONE, 1'b1, 8'(target), 1'b0);
    end_case();

    // VALID for every word, not only for a new one (DR-5)
    begin_case("two_equal_words");
    run_frame(centre_of(BASE), NONE, NONE, NONE, 1'b1, 8'(BASE), 1'b0);
    run_frame(centre_of(BASE), NONE, NONE, NONE, 1'b1, 8'(BASE), 1'b0);
    end_case();

    // A caught strike keeps the right bit and flags the word, at the MSB and at bit 1 (cycle 8)
    begin_case("disagree_then_agree");
    run_frame(centre_of(BASE), in_cycle(2), NONE, NONE, 1'b1, 8'(BASE), 1'b1);
    run_frame(centre_of(BASE), NONE, in_cycle(8), NONE, 1'b1, 8'(BASE), 1'b1);
    end_case();

    // The same disagreement twice takes not DA without a flag: (0,1) twice at the MSB gives the
    // right bit, (1,0) twice at bit 1 clears it and bit 0 then sets, which gives 129
    begin_case("same_disagreement_twice");
    run_frame(centre_of(BASE), NONE, in_cycle(2) | in_cycle(3), NONE, 1'b1, 8'(BASE), 1'b0);
    run_frame(centre_of(BASE), in_cycle(8) | in_cycle(9), NONE, NONE, 1'b1, 8'd129, 1'b0);
    end_case();

    // DR-9 cases
    begin_case("a_then_a_same_disagreement");
    run_frame(centre_of(BASE), in_cycle(2) | in_cycle(3), NONE, NONE, 1'b1, 8'd127, 1'b0);
    end_case();

    begin_case("a_then_b_opposite_disagreement");
    run_frame(centre_of(BASE), in_cycle(2), in_cycle(3), NONE, 1'b1, 8'(BASE), 1'b1);
    end_case();

    // After the opposite disagreement, a third disagreement takes not DA
    begin_case("opposite_then_third_disagreement");
    run_frame(centre_of(BASE), in_cycle(2) | in_cycle(4), in_cycle(3), NONE, 1'b1, 8'd127, 1'b1);
    run_frame(centre_of(BASE), in_cycle(2), in_cycle(3) | in_cycle(4), NONE, 1'b1, 8'(BASE), 1'b1);
    end_case();

    begin_case("b_then_both_agree_high");
    run_frame(centre_of(BASE), in_cycle(3), in_cycle(2) | in_cycle(3), NONE, 1'b1, 8'd127, 1'b1);
    end_case();

    // Six re-decisions in cycles 2 to 13 leave bit 0 for cycle 15, read at the frame's close
    spares_used = in_cycle(2) | in_cycle(4) | in_cycle(6) | in_cycle(8) | in_cycle(10) | in_cycle(12);

    begin_case("six_redecisions");
    run_frame(centre_of(BASE), spares_used, NONE, NONE, 1'b1, 8'(BASE), 1'b1);
    end_case();

    // A seventh disagreement has no cycle left, so the frame gives no word, sets UPSET and keeps CODE
    begin_case("no_spare_left");
    run_frame(centre_of(77), NONE, NONE, NONE, 1'b1, 8'd77, 1'b0);
    run_frame(centre_of(BASE), spares_used | in_cycle(14), NONE, NONE, 1'b0, 8'd77, 1'b1);
    run_frame(centre_of(BASE), spares_used | in_cycle(15), NONE, NONE, 1'b0, 8'd77, 1'b1);
    end_case();

    // Five re-decisions, then bit 2 gives (0,1) in cycle 12 and (1,0) in cycle 13
    begin_case("opposite_disagreement_no_spare_left");
    run_frame(centre_of(BASE), spares_used, in_cycle(13), NONE, 1'b0, 8'd77, 1'b1);
    end_case();

    begin_case("word_after_failed_frame");
    run_frame(centre_of(BASE), NONE, NONE, NONE, 1'b1, 8'(BASE), 1'b0);
    end_case();

    // Power-down while VALID and UPSET are high, in cycle 0 of the next frame
    begin_case("power_down_with_valid_high");
    run_frame(centre_of(200), in_cycle(2), NONE, NONE, 1'b1, 8'd200, 1'b1);
    power_down();
    hold_power_down(10);
    wake_up(0);
    run_frame(centre_of(160), NONE, NONE, NONE, 1'b1, 8'd160, 1'b0);
    end_case();

    // Power-down in cycle 8 of a frame that has caught a strike, after a flagged word
    begin_case("power_down_mid_conversion");
    run_frame(centre_of(45), in_cycle(3), NONE, NONE, 1'b1, 8'd45, 1'b1);
    frame_number++;
    set_input(centre_of(BASE));
    for (int cycle = 1; cycle <= 8; cycle++) begin
      next_edge();
      strike_a = cycle == 5;
      expect_quiet();
    end
    power_down();
    strike_a = 1'b0;
    hold_power_down(10);
    wake_up(0);
    run_frame(centre_of(99), NONE, NONE, NONE, 1'b1, 8'd99, 1'b0);
    end_case();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
