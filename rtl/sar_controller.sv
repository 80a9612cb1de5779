// SAR controller, triplicated

// The types share the controller's file, so that every tool reads one source.
/* verilator lint_off DECLFILENAME */
package sar_controller_types;

  localparam int WAKE = 32;
  localparam int WAKE_BITS = $clog2(WAKE);
  localparam int SPARES = 6;
  localparam logic [7:0] MIDSCALE = 8'h80;

  typedef enum logic [1:0] {ASLEEP, WAKING, IDLE, CONVERTING} state_t;
  typedef enum logic [1:0] {FIRST, REPEAT, THIRD} mode_t;

  // Every register of the controller, one copy
  typedef struct packed {
    logic [1:0]           sync;
    state_t               state;
    logic [WAKE_BITS-1:0] wake_count;
    logic [3:0]           cycle;
    logic                 pending;
    logic [2:0]           bit_index;
    mode_t                mode;
    logic [2:0]           spares;
    logic                 first_da;
    logic                 caught;
    logic                 failed;
    logic                 done;
    logic                 track;
    logic                 cmp_en;
    logic [7:0]           dac;
    logic [7:0]           dac_n;
    logic [7:0]           code;
    logic                 valid;
    logic                 upset;
  } registers_t;

  // Bitwise majority of three copies
  function automatic registers_t vote(input registers_t a, input registers_t b, input registers_t c);
    return (a & b) | (b & c) | (a & c);
  endfunction

endpackage
/* verilator lint_on DECLFILENAME */


// One copy of the registers with its own next-state logic
// Each copy loads the vote of all three next states, so a flipped copy is outvoted at the next
// edge and rewritten. The flow keeps this module's hierarchy, because synthesis would otherwise
// merge the three copies into one.
(* keep_hierarchy *)
module sar_controller_copy
  import sar_controller_types::*;
(
  input  logic       clk,
  input  logic       pd,
  input  logic       start,
  input  logic       da,
  input  logic       db,
  input  registers_t next_a,
  input  registers_t next_b,
  input  registers_t next_c,
  output registers_t now,
  output registers_t next
);

  // Next state
  // A function, not an always_comb block, because Icarus can't yet follow the field selects of a
  // struct in an always_comb block and warns on each of them.
  function automatic registers_t advance(input registers_t held, input logic start_request,
                                         input logic decision_a, input logic decision_b);
    registers_t following;
    logic [7:0] sar;
    logic       agree, accept, redecide, ready;

    following = held;

    // Synchronise the power-down release
    following.sync = {held.sync[0], 1'b1};

    // Read the decision of the last low phase
    agree = decision_a == decision_b;
    accept = 1'b0;
    redecide = 1'b0;
    sar = held.dac;

    if (held.cmp_en) begin
      case (held.mode)
        FIRST:   if (agree) accept = 1'b1; else redecide = 1'b1;
        REPEAT:  if (agree || decision_a == held.first_da) accept = 1'b1; else redecide = 1'b1;
        default: accept = 1'b1;
      endcase

      // Flag a strike unless the same disagreement repeats, which is comparator offset
      if (held.mode == REPEAT && (agree || decision_a != held.first_da))
        following.caught = 1'b1;

      if (redecide) begin
        if (held.spares == 3'(SPARES)) begin
          following.failed = 1'b1;
        end else begin
          following.spares = held.spares + 3'd1;
          if (held.mode == FIRST) following.mode = REPEAT;
          else following.mode = THIRD;
          following.first_da = decision_a;
        end
      end

      if (accept) begin
        sar[held.bit_index] = ~decision_a;
        following.mode = FIRST;
        if (held.bit_index == 3'd0) begin
          following.done = 1'b1;
        end else begin
          sar[held.bit_index - 3'd1] = 1'b1;
          following.bit_index = held.bit_index - 3'd1;
        end
      end
    end

    // Sequence the frame
    following.pending = held.pending | start_request;
    following.dac = sar;
    following.valid = 1'b0;
    ready = 1'b0;

    case (held.state)
      ASLEEP:
        if (held.sync[1]) begin
          following.state = WAKING;
          following.wake_count = '0;
          following.track = 1'b1;
        end

      WAKING:
        if (held.wake_count == WAKE_BITS'(WAKE - 1)) ready = 1'b1;
        else following.wake_count = held.wake_count + 1'b1;

      IDLE:
        ready = 1'b1;

      default: begin
        following.cycle = held.cycle + 4'd1;

        // Sample at the cycle 2 edge
        if (held.cycle == 4'd1) begin
          following.track = 1'b0;
          following.cmp_en = 1'b1;
        end

        // Stop the comparator clock once the word is settled
        if (following.done || following.failed)
          following.cmp_en = 1'b0;

        // Close the frame at the following cycle 0 edge, which also reads the cycle 15 decision
        if (held.cycle == 4'd15) begin
          ready = 1'b1;
          if (following.done && !following.failed) begin
            following.code = sar;
            following.valid = 1'b1;
            following.upset = following.caught;
          end else begin
            following.upset = 1'b1;
          end
        end
      end
    endcase

    // Track, and start_request a frame if one is pending
    if (ready) begin
      following.track = 1'b1;
      following.cmp_en = 1'b0;
      following.dac = MIDSCALE;
      following.state = IDLE;
      if (following.pending) begin
        following.state = CONVERTING;
        following.cycle = 4'd0;
        following.pending = 1'b0;
        following.bit_index = 3'd7;
        following.mode = FIRST;
        following.spares = 3'd0;
        following.caught = 1'b0;
        following.failed = 1'b0;
        following.done = 1'b0;
      end
    end

    following.dac_n = ~following.dac;
    return following;
  endfunction

  assign next = advance(now, start, da, db);

  // Load the vote of the three next states
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      now.sync <= 2'b00;
      now.state <= ASLEEP;
      now.wake_count <= '0;
      now.cycle <= 4'd0;
      now.pending <= 1'b0;
      now.bit_index <= 3'd7;
      now.mode <= FIRST;
      now.spares <= 3'd0;
      now.first_da <= 1'b0;
      now.caught <= 1'b0;
      now.failed <= 1'b0;
      now.done <= 1'b0;
      now.track <= 1'b0;
      now.cmp_en <= 1'b0;
      now.dac <= MIDSCALE;
      now.dac_n <= ~MIDSCALE;
      now.code <= 8'd0;
      now.valid <= 1'b0;
      now.upset <= 1'b0;
    end else begin
      now <= vote(next_a, next_b, next_c);
    end

endmodule


module sar_controller
  import sar_controller_types::*;
(
  input  logic       clk,
  input  logic       pd,
  input  logic       start,
  input  logic       da,
  input  logic       db,
  output logic       track,
  output logic       cmp_en,
  output logic [7:0] dac,
  output logic [7:0] dac_n,
  output logic [7:0] code,
  output logic       valid,
  output logic       upset
);

  registers_t now [3];
  registers_t next [3];
  // Only the output fields of the vote are used here. Testbenches read the state from it.
  /* verilator lint_off UNUSEDSIGNAL */
  registers_t voted;
  /* verilator lint_on UNUSEDSIGNAL */

  // Three copies, each voting on the next states of all three
  for (genvar index = 0; index < 3; index++) begin : copies
    sar_controller_copy copy (
      .clk, .pd, .start, .da, .db,
      .next_a (next[0]),
      .next_b (next[1]),
      .next_c (next[2]),
      .now    (now[index]),
      .next   (next[index])
    );
  end

  // Vote the outputs
  assign voted = vote(now[0], now[1], now[2]);
  assign track = voted.track;
  assign cmp_en = voted.cmp_en;
  assign dac = voted.dac;
  assign dac_n = voted.dac_n;
  assign code = voted.code;
  assign valid = voted.valid;
  assign upset = voted.upset;

endmodule
