// Reset test of the controller and the model

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 31.25;
  localparam int  OUTPUTS = 7;
  localparam int  RUN_EDGES = 60;

  logic clk, pd, start, da, db, strike_a, strike_b;
  real  vinp, vinn, vref, vdd;

  // Controller alone
  logic       track, cmp_en, valid, upset;
  logic [7:0] dac, dac_n, code;

  sar_controller controller (
    .clk, .pd, .start, .da, .db, .track, .cmp_en, .dac, .dac_n, .code, .valid, .upset
  );

  // Model, with the controller's outputs read inside it
  logic [7:0] model_code;
  logic       model_valid, model_upset;

  obelisk_adc_model dut (
    .vinp, .vinn, .vref, .vdd, .clk, .start, .pd, .strike_a, .strike_b,
    .code (model_code), .valid (model_valid), .upset (model_upset)
  );

  // Record every output that is ever unknown
  string names [0:2*OUTPUTS-1] = '{
    "track", "cmp_en", "dac", "dac_n", "code", "valid", "upset",
    "model track", "model cmp_en", "model dac", "model dac_n", "model code", "model valid", "model upset"
  };
  logic unknown [0:2*OUTPUTS-1];
  int   checks;

  task automatic look();
    logic [2*OUTPUTS-1:0] flags;
    flags = {$isunknown(track), $isunknown(cmp_en), $isunknown(dac), $isunknown(dac_n),
             $isunknown(code), $isunknown(valid), $isunknown(upset),
             $isunknown(dut.track), $isunknown(dut.cmp_en), $isunknown(dut.dac), $isunknown(dut.dac_n),
             $isunknown(model_code), $isunknown(model_valid), $isunknown(model_upset)};
    for (int index = 0; index < 2 * OUTPUTS; index++)
      if (flags[2 * OUTPUTS - 1 - index]) unknown[index] = 1'b1;
    checks++;
  endtask

  // Bit clock once power-down is asserted
  logic running;

  initial begin
    clk = 1'bx;
    wait (running);
    clk = 1'b0;
    #(6.25);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2.0);
      clk = 1'b0;
      #(PERIOD / 2.0);
    end
  end

  // Every input unknown until power-down, then a release and one frame with START held high
  int count;

  initial begin
    for (int index = 0; index < 2 * OUTPUTS; index++) unknown[index] = 1'b0;
    checks = 0;
    running = 1'b0;
    vref = 1.2;
    vdd = 1.8;
    vinp = 0.9;
    vinn = 0.9;
    pd = 1'bx;
    start = 1'bx;
    da = 1'bx;
    db = 1'bx;
    strike_a = 1'bx;
    strike_b = 1'bx;
    $display("reset: every input unknown for 100 ns");
    #100;

    // Assert power-down, then make the other inputs known
    pd = 1'b1;
    #1 look();
    #9;
    start = 1'b1;
    da = 1'b0;
    db = 1'b0;
    strike_a = 1'b0;
    strike_b = 1'b0;
    running = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 look();
    end
    $display("reset: power-down held for 4 clocks");

    // Release in a low phase and run past the first frame's close
    @(negedge clk);
    #5 pd = 1'b0;
    repeat (RUN_EDGES) begin
      @(posedge clk);
      #1 look();
    end
    $display("reset: released and run for %0d clocks, %0d looks at %0d outputs", RUN_EDGES, checks, 2 * OUTPUTS);

    count = 0;
    for (int index = 0; index < 2 * OUTPUTS; index++)
      if (unknown[index]) begin
        $display("reset: %s unknown after power-down", names[index]);
        count++;
      end
    $display("unknowns = %0d", count);
    $finish;
  end

endmodule
