// a count of zero, which wraps to 15 in the counter
module rx_sequencer #(
    parameter int BIAS_CYCLES      = 0,
    parameter int PRECHARGE_CYCLES = 6,
    parameter int SETTLE_CYCLES    = 6
) (
    input  logic clk20
);
  logic [3:0] count, count_next;
endmodule
