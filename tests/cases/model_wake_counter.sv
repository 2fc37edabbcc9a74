// no declaration of the step counter
module rx_sequencer #(
    parameter int BIAS_CYCLES      = 8,
    parameter int PRECHARGE_CYCLES = 6,
    parameter int SETTLE_CYCLES    = 6
) (
    input  logic clk20
);
  logic [3:0] steps;
endmodule
