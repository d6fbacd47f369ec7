// Self-checking testbench of the slot sequencer against a model of the slot table.
`timescale 1ns/1ps

module sequencer_tb;

  // SLOT TABLE
  localparam int  CLOCK_NS      = 10;
  localparam int  SLOT_CYCLES   = 100;
  localparam int  PRE_FALL_NS   = 10;
  localparam int  REL_RISE_NS   = 20;
  localparam int  REL_FALL_NS   = 95;
  localparam int  EN_FALL_NS    = 100;
  localparam int  RELEASE_EDGES = 2;       // rising edges the reset synchroniser needs after rst_n rises

  // BENCH TIMING
  // Inputs change 3 ns after a rising edge, and outputs are checked 2 ns after every edge.
  // The kit models have zero delay, so an output edge must come within 1 ns of its clock edge.
  localparam real HALF_NS       = CLOCK_NS / 2.0;
  localparam real DRIVE_NS      = 3.0;
  localparam real CHECK_NS      = 2.0;
  localparam real SETTLE_NS     = 1.0;
  localparam int  MAX_CYCLES    = 200000;  // watchdog
  localparam int  REPORT_LIMIT  = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic run;
  wire  en, pre, rel;

  sequencer dut (.clk, .rst_n, .run, .en, .pre, .rel);

  always #(HALF_NS) clk = !clk;

  // MODEL
  int   slot_cycle;      // rising edges since the edge that started the slot, -1 when idle
  int   release_count;   // rising edges since rst_n rose
  int   slot_ns;         // time in the slot at the last edge, -1 when idle
  int   slots_started;
  logic expect_en, expect_pre, expect_rel;

  function automatic void set_expected(int time_ns);
    slot_ns    = time_ns;
    expect_en  = time_ns >= 0 && time_ns < EN_FALL_NS;
    expect_pre = time_ns >= 0 && time_ns < PRE_FALL_NS;
    expect_rel = time_ns >= REL_RISE_NS && time_ns < REL_FALL_NS;
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_count = 0;
      slot_cycle = -1;
    end else if (release_count < RELEASE_EDGES) begin
      release_count++;
    end else if (slot_cycle < 0 || slot_cycle == SLOT_CYCLES - 1) begin
      slot_cycle = run ? 0 : -1;
      if (run) slots_started++;
    end else begin
      slot_cycle++;
    end
    set_expected(slot_cycle < 0 ? -1 : slot_cycle * CLOCK_NS);
  end

  always @(negedge clk)
    if (slot_cycle >= 0) set_expected(slot_cycle * CLOCK_NS + CLOCK_NS / 2);

  // FAILURE COUNT
  int checks;
  int failures;

  function automatic void check(bit pass, string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL at %0.3f ns, slot time %0d ns: %s", $realtime, slot_ns, what);
    end
  endfunction

  // OUTPUT EDGES
  // Each output edge must follow a clock edge, or fall with rst_n. The count of edges
  // between two checks must equal the change of the expected level, which catches glitches.
  real reset_fall_ns = -1.0;
  int  en_edges, pre_edges, rel_edges;

  always @(negedge rst_n) reset_fall_ns = $realtime;

  function automatic void check_edge_time(string name, logic value);
    real since_edge;
    bit  by_reset;
    since_edge = $realtime - HALF_NS * $floor($realtime / HALF_NS);
    by_reset   = value === 1'b0 && (rst_n !== 1'b1 || $realtime - reset_fall_ns <= SETTLE_NS);
    check(by_reset || since_edge <= SETTLE_NS,
          $sformatf("%s went to %b %0.3f ns after a clock edge", name, value, since_edge));
  endfunction

  always @(en)  begin en_edges++;  check_edge_time("en", en);   end
  always @(pre) begin pre_edges++; check_edge_time("pre", pre); end
  always @(rel) begin rel_edges++; check_edge_time("rel", rel); end

  // LEVEL CHECKS
  logic last_en, last_pre, last_rel;
  bit   checking = 0;

  function automatic void check_signal(string name, logic value, logic expected,
                                       logic last_expected, int edges);
    check(value === expected, $sformatf("%s is %b, expected %b", name, value, expected));
    check(edges == (expected !== last_expected),
          $sformatf("%s: %0d edges since the last check, expected %0d", name, edges,
                    expected !== last_expected));
  endfunction

  function automatic void check_outputs();
    if (checking) begin
      check_signal("en", en, expect_en, last_en, en_edges);
      check_signal("pre", pre, expect_pre, last_pre, pre_edges);
      check_signal("rel", rel, expect_rel, last_rel, rel_edges);
    end
    {last_en, last_pre, last_rel} = {expect_en, expect_pre, expect_rel};
    {en_edges, pre_edges, rel_edges} = '0;
  endfunction

  always @(clk) begin
    #(CHECK_NS);
    check_outputs();
  end

  // STIMULUS TASKS
  int cycles;

  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "watchdog: %0d cycles", cycles);
  end

  task automatic next_cycle(int count = 1);
    repeat (count) begin
      @(posedge clk);
      #(DRIVE_NS);
    end
  endtask

  task automatic wait_slot_cycle(int cycle);
    while (slot_cycle != cycle) next_cycle();
  endtask

  task automatic wait_slot_end();
    next_cycle();
    wait_slot_cycle(SLOT_CYCLES - 1);
  endtask

  task automatic wait_idle();
    while (slot_cycle >= 0) next_cycle();
    next_cycle(3);
  endtask

  task automatic reset_mid_slot(int cycle, real offset_ns, logic run_after);
    run = 1'b1;
    wait_slot_cycle(cycle);
    #(offset_ns - DRIVE_NS);
    rst_n = 1'b0;
    #(SETTLE_NS);
    check({en, pre, rel} === 3'b000, $sformatf("outputs %b %b %b after rst_n fell", en, pre, rel));
    next_cycle(2);
    run = run_after;
    rst_n = 1'b1;
    next_cycle(RELEASE_EDGES + 2);
    run = 1'b1;
    wait_slot_end();
    run = 1'b0;
    wait_idle();
  endtask

  // SEQUENCE
  int seed = 20261;
  int hold;

  initial begin
    rst_n = 1'b0;
    run = 1'b0;
    next_cycle(4);
    checking = 1;
    rst_n = 1'b1;
    next_cycle(RELEASE_EDGES + 3);

    // back-to-back slots
    run = 1'b1;
    wait_slot_cycle(0);
    repeat (4) wait_slot_end();
    run = 1'b0;
    wait_idle();

    // run falls at every cycle of a slot, which completes
    for (int cycle = 0; cycle < SLOT_CYCLES; cycle++) begin
      run = 1'b1;
      wait_slot_cycle(0);
      wait_slot_cycle(cycle);
      run = 1'b0;
      wait_idle();
    end

    // run rises at every cycle of a slot, and the next slot follows at once
    for (int cycle = 0; cycle < SLOT_CYCLES; cycle++) begin
      run = 1'b1;
      next_cycle();
      run = 1'b0;
      wait_slot_cycle(cycle);
      run = 1'b1;
      wait_slot_cycle(SLOT_CYCLES - 1);
      wait_slot_end();
      run = 1'b0;
      wait_idle();
    end

    // one-cycle run pulse at every cycle of a slot
    for (int cycle = 0; cycle < SLOT_CYCLES; cycle++) begin
      run = 1'b1;
      next_cycle();
      run = 1'b0;
      wait_slot_cycle(cycle);
      run = 1'b1;
      next_cycle();
      run = 1'b0;
      wait_idle();
    end

    // reset at every cycle of a slot, in both halves of the cycle
    for (int cycle = 0; cycle < SLOT_CYCLES; cycle++) begin
      reset_mid_slot(cycle, 3.0, 1'b1);
      reset_mid_slot(cycle, 8.0, 1'b0);
    end

    // random run levels, fixed seed
    repeat (300) begin
      run = $unsigned($random(seed)) % 2;
      hold = 1 + $unsigned($random(seed)) % 150;
      next_cycle(hold);
    end
    run = 1'b0;
    wait_idle();

    $display("slots = %0d", slots_started);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
