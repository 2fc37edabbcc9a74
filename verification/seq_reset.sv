// ------------------------------------------------------------------------------
// seq_reset.sv  unknown sequencer outputs after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset;

  // Levels before reset: WAKE x z 0 1, CLK20 x 0 1 or running, RST_N x 1,
  // and WAKE 0 or 1 once RST_N is low
  localparam int WAKE_LEVELS  = 4;
  localparam int CLOCK_LEVELS = 4;
  localparam int RESET_LEVELS = 2;
  localparam int AFTER_LEVELS = 2;
  localparam int CASES        = WAKE_LEVELS * CLOCK_LEVELS * RESET_LEVELS * AFTER_LEVELS;
  localparam int CYCLES       = 40;

  localparam logic [3:0] WAKE_LEVEL  = 4'b10zx;
  localparam logic [2:0] CLOCK_LEVEL = 3'b10x;

  logic clk_run  = 1'b0;
  logic in_reset = 1'b0;
  logic released = 1'b0;
  logic clocked  = 1'b0;

  string      names[5] = '{"ready", "lo_run", "precharge", "cmfb_en", "bias_en"};
  logic [4:0] outputs[CASES];
  bit   [4:0] unknown[CASES];

  always #25 clk_run = !clk_run;

  // ------------------------------------------------------------------------------
  // One sequencer a case
  // ------------------------------------------------------------------------------
  for (genvar index = 0; index < CASES; index++) begin : cases
    localparam int WAKE_BEFORE  = index % WAKE_LEVELS;
    localparam int CLOCK_BEFORE = (index / WAKE_LEVELS) % CLOCK_LEVELS;
    localparam int RESET_BEFORE = (index / (WAKE_LEVELS * CLOCK_LEVELS)) % RESET_LEVELS;
    localparam int WAKE_AFTER   = index / (WAKE_LEVELS * CLOCK_LEVELS * RESET_LEVELS);

    logic clk20, rst_n, wake;

    assign clk20 = (clocked || CLOCK_BEFORE == 3) ? clk_run : CLOCK_LEVEL[CLOCK_BEFORE % 3];
    assign rst_n = released ? 1'b1 : in_reset ? 1'b0 : (RESET_BEFORE == 0 ? 1'bx : 1'b1);
    assign wake  = in_reset ? 1'(WAKE_AFTER) : WAKE_LEVEL[WAKE_BEFORE];

    rx_sequencer dut (
        .clk20    (clk20),
        .rst_n    (rst_n),
        .wake     (wake),
        .bias_en  (outputs[index][4]),
        .cmfb_en  (outputs[index][3]),
        .precharge(outputs[index][2]),
        .lo_run   (outputs[index][1]),
        .ready    (outputs[index][0])
    );
  end

  // ------------------------------------------------------------------------------
  // Count of outputs ever unknown after reset, over every case
  // ------------------------------------------------------------------------------
  // Compared with both levels, because Icarus 13 reads $isunknown of a
  // variable bit of an array element as 1 whatever its value
  task automatic sample;
    for (int index = 0; index < CASES; index++)
      for (int bit_index = 0; bit_index < 5; bit_index++)
        if (outputs[index][bit_index] !== 1'b0 && outputs[index][bit_index] !== 1'b1)
          unknown[index][bit_index] = 1'b1;
  endtask

  function automatic int count_unknown();
    int total = 0;
    for (int index = 0; index < CASES; index++)
      for (int bit_index = 0; bit_index < 5; bit_index++)
        total += unknown[index][bit_index];
    return total;
  endfunction

  initial begin
    int readies;

    // Inputs at their levels before reset, then RST_N low
    #210;
    in_reset = 1'b1;
    #1;
    sample();

    // Clock started during reset, then RST_N released between edges
    #90;
    clocked = 1'b1;
    for (int half = 0; half < 6; half++) begin
      #25;
      sample();
    end
    #12;
    released = 1'b1;
    #1;
    sample();
    for (int half = 0; half < 2 * CYCLES; half++) begin
      #25;
      sample();
    end

    // Every case with WAKE high must have reached READY
    readies = 0;
    for (int index = 0; index < CASES; index++) readies += outputs[index][0] === 1'b1;
    if (readies != CASES / AFTER_LEVELS)
      $fatal(1, "%0d of %0d cases reached READY", readies, CASES / AFTER_LEVELS);

    for (int index = 0; index < CASES; index++)
      for (int bit_index = 0; bit_index < 5; bit_index++)
        if (unknown[index][bit_index])
          $display("case %0d, %s unknown after reset", index, names[bit_index]);
    $display("seq_reset: %0d cases, %0d outputs each", CASES, 5);
    $display("unknown_outputs = %0d", count_unknown());
    $finish;
  end

endmodule
