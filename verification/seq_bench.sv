// ------------------------------------------------------------------------------
// seq_bench.sv  self-checking testbench of the wake-up sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_bench;

  localparam int SYNC_EDGES      = 2;
  localparam int BIAS_EDGES      = 8;
  localparam int PRECHARGE_EDGES = 6;
  localparam int SETTLE_EDGES    = 6;
  localparam int READY_EDGE      = SYNC_EDGES + 1 + BIAS_EDGES + PRECHARGE_EDGES + SETTLE_EDGES;
  localparam int SEED            = 20130;
  localparam int SHOWN           = 20;

  logic clk20 = 1'b0;
  logic rst_n = 1'b0;
  logic wake  = 1'b0;
  logic clock_on = 1'b0;
  logic bias_en, cmfb_en, precharge, lo_run, ready;

  int failures = 0;
  int checks   = 0;

  rx_sequencer dut (
      .clk20    (clk20),
      .rst_n    (rst_n),
      .wake     (wake),
      .bias_en  (bias_en),
      .cmfb_en  (cmfb_en),
      .precharge(precharge),
      .lo_run   (lo_run),
      .ready    (ready)
  );

  // ------------------------------------------------------------------------------
  // CLK20, 50 ns, stoppable at either level
  // ------------------------------------------------------------------------------
  always #25 if (clock_on) clk20 = !clk20;

  // ------------------------------------------------------------------------------
  // Reference model
  // ------------------------------------------------------------------------------
  // Rising CLK20 edges since RST_N and WAKE were last both high. The first two
  // fill the synchroniser, the third enters the bias step.
  int edges = 0;

  always @(posedge clk20) if (rst_n === 1'b1 && wake === 1'b1) edges <= edges + 1;
  always @(rst_n or wake) if (!(rst_n === 1'b1 && wake === 1'b1)) edges = 0;

  function automatic logic [4:0] expected(int count);
    int bias_edge, cmfb_edge, run_edge;
    bias_edge = SYNC_EDGES + 1;
    cmfb_edge = bias_edge + BIAS_EDGES;
    run_edge  = cmfb_edge + PRECHARGE_EDGES;
    return {count >= bias_edge,
            count >= cmfb_edge,
            count >= cmfb_edge && count < run_edge,
            count >= run_edge,
            count >= READY_EDGE};
  endfunction

  // ------------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------------
  task automatic check(string where);
    logic [4:0] seen, model;
    seen  = {bias_en, cmfb_en, precharge, lo_run, ready};
    model = expected(edges);
    checks++;
    if (seen !== model) begin
      failures++;
      if (failures <= SHOWN)
        $display("%0t, %s, %0d edges: bias cmfb pre run ready %b, model %b",
                 $realtime, where, edges, seen, model);
    end
  endtask

  // Just after each edge, mid-cycle, and just after every input change
  always @(posedge clk20) #1 check("after a rising edge");
  always @(negedge clk20) check("at a falling edge");
  always @(rst_n or wake) #1 check("after an input change");

  // ------------------------------------------------------------------------------
  // Stimulus helpers
  // ------------------------------------------------------------------------------
  // Inputs move between clock edges, a few ns off the 25 ns grid, because the
  // synchroniser's count of edges is undefined for a change on an edge.
  int offsets[4] = '{3, 11, 17, 22};

  task automatic rising_edges(int count);
    repeat (count) @(posedge clk20);
  endtask

  task automatic idle(int cycles);
    repeat (cycles) @(posedge clk20);
    #1;
  endtask

  task automatic set_wake(logic level, int step);
    @(posedge clk20);
    #(offsets[step % 4]);
    wake = level;
  endtask

  task automatic set_reset(logic level, int step);
    @(posedge clk20);
    #(offsets[(step + 1) % 4]);
    rst_n = level;
  endtask

  task automatic wake_up;
    set_wake(1'b1, 0);
  endtask

  task automatic stop_clock(logic level);
    if (level) @(posedge clk20);
    else @(negedge clk20);
    clock_on = 1'b0;
  endtask

  task automatic start_clock;
    #(offsets[2]);
    clock_on = 1'b1;
  endtask

  // ------------------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------------------
  task automatic whole_wake_up;
    set_reset(1'b0, 0);
    idle(3);
    set_reset(1'b1, 0);
    idle(3);
    wake_up();
    idle(READY_EDGE + 20);
    if (ready !== 1'b1) begin
      failures++;
      $display("%0t, READY not high after the whole wake-up", $realtime);
    end
    set_wake(1'b0, 1);
    idle(4);
  endtask

  // WAKE falls after each count of edges from 0 to past READY
  task automatic wake_falls_at_every_step;
    for (int step = 0; step <= READY_EDGE + 2; step++) begin
      wake_up();
      rising_edges(step);
      #(offsets[step % 4]);
      wake = 1'b0;
      idle(3);
    end
  endtask

  // RST_N falls after each count of edges, then the sequence starts again
  task automatic reset_falls_at_every_step;
    for (int step = 0; step <= READY_EDGE + 2; step++) begin
      wake_up();
      rising_edges(step);
      #(offsets[(step + 2) % 4]);
      rst_n = 1'b0;
      idle(2);
      set_reset(1'b1, step);
      idle(READY_EDGE + 2);
      set_wake(1'b0, step);
      idle(2);
    end
  endtask

  // CLK20 stops at either level, then WAKE or RST_N falls with no edge after it
  task automatic clear_with_clock_stopped(bit by_wake);
    for (int step = 0; step <= READY_EDGE + 1; step++) begin
      for (int level = 0; level < 2; level++) begin
        wake_up();
        rising_edges(step);
        stop_clock(level[0]);
        #100;
        if (by_wake) wake = 1'b0;
        else rst_n = 1'b0;
        #200;
        check("clock stopped");
        start_clock();
        idle(2);
        if (!by_wake) begin
          set_wake(1'b0, step);
          set_reset(1'b1, step);
          idle(1);
        end
      end
    end
  endtask

  // Random changes of WAKE, RST_N and the clock, from a fixed seed
  task automatic random_walk(int events);
    int seed = SEED;
    for (int event_index = 0; event_index < events; event_index++) begin
      int choice, gap;
      choice = $unsigned($random(seed)) % 8;
      gap    = $unsigned($random(seed)) % (READY_EDGE + 4);
      rising_edges(gap);
      #(offsets[event_index % 4]);
      case (choice)
        0, 1, 2: wake  = !wake;
        3:       rst_n = !rst_n;
        4:       rst_n = 1'b1;
        5:       wake  = 1'b1;
        default: begin
          clock_on = 1'b0;
          #(100 + offsets[(event_index + 1) % 4]);
          wake = !wake;
          #100;
          check("random, clock stopped");
          start_clock();
        end
      endcase
    end
    rst_n = 1'b1;
    set_wake(1'b0, 0);
    idle(2);
  endtask

  // ------------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------------
  initial begin
    $timeformat(-9, 0, " ns", 0);
    #13;
    clock_on = 1'b1;
    idle(2);
    whole_wake_up();
    wake_falls_at_every_step();
    reset_falls_at_every_step();
    clear_with_clock_stopped(1'b1);
    clear_with_clock_stopped(1'b0);
    random_walk(400);

    // A bench that stopped early or lost its monitors must not pass
    if (checks < 15000) begin
      failures++;
      $display("only %0d checks were made", checks);
    end
    $display("seq_bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20ms;
    $fatal(1, "seq_bench did not finish in 20 ms of simulated time");
  end

endmodule
