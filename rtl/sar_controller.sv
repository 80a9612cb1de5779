// SAR controller

module sar_controller (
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

  localparam int WAKE = 32;
  localparam int WAKE_BITS = $clog2(WAKE);
  localparam int SPARES = 6;
  localparam logic [7:0] MIDSCALE = 8'h80;

  typedef enum logic [1:0] {ASLEEP, WAKING, IDLE, CONVERTING} state_t;
  typedef enum logic [1:0] {FIRST, REPEAT, THIRD} mode_t;

  // Synchronise the power-down release
  logic [1:0] sync;
  logic       awake;

  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};

  assign awake = sync[1];

  // State
  state_t                    state, state_d;
  logic [WAKE_BITS-1:0]      wake_count, wake_count_d;
  logic [3:0]                cycle, cycle_d;
  logic                      pending, pending_d;
  logic [2:0]                bit_index, bit_index_d;
  mode_t                     mode, mode_d;
  logic [2:0]                spares, spares_d;
  logic                      first_da, first_da_d;
  logic                      caught, caught_d;
  logic                      failed, failed_d;
  logic                      done, done_d;
  logic                      track_d, cmp_en_d, valid_d, upset_d;
  logic [7:0]                sar, dac_d, code_d;
  logic                      agree, accept, redecide, ready, begin_frame;

  // Read the decision of the last low phase
  always_comb begin
    agree = da == db;
    accept = 1'b0;
    redecide = 1'b0;
    sar = dac;
    bit_index_d = bit_index;
    mode_d = mode;
    spares_d = spares;
    first_da_d = first_da;
    caught_d = caught;
    failed_d = failed;
    done_d = done;

    if (cmp_en) begin
      case (mode)
        FIRST:   if (agree) accept = 1'b1; else redecide = 1'b1;
        REPEAT:  if (agree || da == first_da) accept = 1'b1; else redecide = 1'b1;
        default: accept = 1'b1;
      endcase

      // Flag a strike unless the same disagreement repeats, which is comparator offset
      if (mode == REPEAT && (agree || da != first_da))
        caught_d = 1'b1;

      if (redecide) begin
        if (spares == 3'(SPARES)) begin
          failed_d = 1'b1;
        end else begin
          spares_d = spares + 3'd1;
          if (mode == FIRST) mode_d = REPEAT;
          else mode_d = THIRD;
          first_da_d = da;
        end
      end

      if (accept) begin
        sar[bit_index] = ~da;
        mode_d = FIRST;
        if (bit_index == 3'd0) begin
          done_d = 1'b1;
        end else begin
          sar[bit_index - 3'd1] = 1'b1;
          bit_index_d = bit_index - 3'd1;
        end
      end
    end
  end

  // Sequence
  always_comb begin
    state_d = state;
    wake_count_d = wake_count;
    cycle_d = cycle;
    pending_d = pending | start;
    track_d = track;
    cmp_en_d = cmp_en;
    dac_d = sar;
    code_d = code;
    valid_d = 1'b0;
    upset_d = upset;
    ready = 1'b0;
    begin_frame = 1'b0;

    case (state)
      ASLEEP:
        if (awake) begin
          state_d = WAKING;
          wake_count_d = '0;
          track_d = 1'b1;
        end

      WAKING:
        if (wake_count == WAKE_BITS'(WAKE - 1)) ready = 1'b1;
        else wake_count_d = wake_count + 1'b1;

      IDLE:
        ready = 1'b1;

      default: begin
        cycle_d = cycle + 4'd1;

        // Sample at the cycle 2 edge
        if (cycle == 4'd1) begin
          track_d = 1'b0;
          cmp_en_d = 1'b1;
        end

        // Stop the comparator clock once the word is settled
        if (done_d || failed_d)
          cmp_en_d = 1'b0;

        // Close the frame at the next cycle 0 edge, which also reads the cycle 15 decision
        if (cycle == 4'd15) begin
          ready = 1'b1;
          if (done_d && !failed_d) begin
            code_d = sar;
            valid_d = 1'b1;
            upset_d = caught_d;
          end else begin
            upset_d = 1'b1;
          end
        end
      end
    endcase

    // Track, and start a frame if one is pending
    if (ready) begin
      track_d = 1'b1;
      cmp_en_d = 1'b0;
      dac_d = MIDSCALE;
      state_d = IDLE;
      if (pending_d) begin
        state_d = CONVERTING;
        cycle_d = 4'd0;
        pending_d = 1'b0;
        begin_frame = 1'b1;
      end
    end
  end

  // Frame registers
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      bit_index <= 3'd7;
      mode <= FIRST;
      spares <= 3'd0;
      caught <= 1'b0;
      failed <= 1'b0;
      done <= 1'b0;
    end else if (begin_frame) begin
      bit_index <= 3'd7;
      mode <= FIRST;
      spares <= 3'd0;
      caught <= 1'b0;
      failed <= 1'b0;
      done <= 1'b0;
    end else begin
      bit_index <= bit_index_d;
      mode <= mode_d;
      spares <= spares_d;
      caught <= caught_d;
      failed <= failed_d;
      done <= done_d;
    end
  end

  // Registers
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      state <= ASLEEP;
      wake_count <= '0;
      cycle <= 4'd0;
      pending <= 1'b0;
      first_da <= 1'b0;
      track <= 1'b0;
      cmp_en <= 1'b0;
      dac <= MIDSCALE;
      dac_n <= ~MIDSCALE;
      code <= 8'd0;
      valid <= 1'b0;
      upset <= 1'b0;
    end else begin
      state <= state_d;
      wake_count <= wake_count_d;
      cycle <= cycle_d;
      pending <= pending_d;
      first_da <= first_da_d;
      track <= track_d;
      cmp_en <= cmp_en_d;
      dac <= dac_d;
      dac_n <= ~dac_d;
      code <= code_d;
      valid <= valid_d;
      upset <= upset_d;
    end
  end

endmodule
