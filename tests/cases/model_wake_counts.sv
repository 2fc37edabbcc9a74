// counts other than the design's, with a commented-out parameter ahead of them
module rx_sequencer #(
    // parameter int BIAS_CYCLES   = 3,
    parameter int BIAS_CYCLES      = 10,
    parameter int PRECHARGE_CYCLES = 7,
    parameter int SETTLE_CYCLES    = 1
) (
    input  logic clk20
);
  logic [3:0] count, count_next;
endmodule
