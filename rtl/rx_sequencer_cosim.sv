// ------------------------------------------------------------------------------
// rx_sequencer_cosim.sv  vector ports of the sequencer for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module rx_sequencer_cosim (
    input  logic [0:2] controls,
    output logic [0:4] steps
);

  rx_sequencer sequencer (
      .clk20    (controls[0]),
      .rst_n    (controls[1]),
      .wake     (controls[2]),
      .bias_en  (steps[0]),
      .cmfb_en  (steps[1]),
      .precharge(steps[2]),
      .lo_run   (steps[3]),
      .ready    (steps[4])
  );

endmodule
