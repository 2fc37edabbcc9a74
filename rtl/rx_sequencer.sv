// ------------------------------------------------------------------------------
// rx_sequencer.sv  wake-up sequencer of the receive front end
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module rx_sequencer #(
    parameter int BIAS_CYCLES      = 8,
    parameter int PRECHARGE_CYCLES = 6,
    parameter int SETTLE_CYCLES    = 6
) (
    input  logic clk20,
    input  logic rst_n,
    input  logic wake,
    output logic bias_en,
    output logic cmfb_en,
    output logic precharge,
    output logic lo_run,
    output logic ready
);

  typedef enum logic [2:0] {
    SLEEP,
    BIAS,
    PRECHARGE,
    SETTLE,
    RECEIVE
  } state_t;

  // WAKE low clears everything at once, so the receiver reaches power-down
  // even when CLK20 is stopped together with WAKE. Its rise is synchronised.
  logic clear_n;
  assign clear_n = rst_n & wake;

  // ------------------------------------------------------------------------------
  // Wake synchroniser
  // ------------------------------------------------------------------------------
  logic wake_meta, wake_sync;

  always_ff @(posedge clk20 or negedge clear_n) begin
    if (!clear_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= 1'b1;
      wake_sync <= wake_meta;
    end
  end

  // ------------------------------------------------------------------------------
  // Step counter
  // ------------------------------------------------------------------------------
  state_t     state, state_next;
  logic [3:0] count, count_next;

  function automatic logic [3:0] last_count(state_t step);
    case (step)
      BIAS:      return 4'(BIAS_CYCLES - 1);
      PRECHARGE: return 4'(PRECHARGE_CYCLES - 1);
      SETTLE:    return 4'(SETTLE_CYCLES - 1);
      default:   return '0;
    endcase
  endfunction

  // Steps follow in the order of state_t, each lasting its count of cycles
  always_comb begin
    state_next = state;
    count_next = count;
    if (state == SLEEP) begin
      if (wake_sync) begin
        state_next = BIAS;
        count_next = last_count(BIAS);
      end
    end else if (state != RECEIVE) begin
      if (count != 0) begin
        count_next = count - 1'b1;
      end else begin
        state_next = state_t'(state + 1'b1);
        count_next = last_count(state_t'(state + 1'b1));
      end
    end
  end

  // ------------------------------------------------------------------------------
  // Registered state and outputs
  // ------------------------------------------------------------------------------
  // Outputs are decoded from the next state so that each rises on the edge
  // that enters its step, with no decode glitch at the macro's pins.
  always_ff @(posedge clk20 or negedge clear_n) begin
    if (!clear_n) begin
      state     <= SLEEP;
      count     <= '0;
      bias_en   <= 1'b0;
      cmfb_en   <= 1'b0;
      precharge <= 1'b0;
      lo_run    <= 1'b0;
      ready     <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      bias_en   <= state_next != SLEEP;
      cmfb_en   <= state_next == PRECHARGE || state_next == SETTLE || state_next == RECEIVE;
      precharge <= state_next == PRECHARGE;
      lo_run    <= state_next == SETTLE || state_next == RECEIVE;
      ready     <= state_next == RECEIVE;
    end
  end

endmodule
