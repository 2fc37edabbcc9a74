// a count of 17, beyond the four-bit counter
module rx_sequencer #(
    parameter int BIAS_CYCLES      = 8,
    parameter int PRECHARGE_CYCLES = 6,
    parameter int SETTLE_CYCLES    = 17
) (
    input  logic clk20
);
  logic [3:0] count, count_next;
endmodule
