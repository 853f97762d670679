// Trim search testbench

`timescale 1ns / 1ps

module sense_cal_tb;

  localparam real PERIOD = 20.0;
  localparam int  CYCLE_LIMIT = 40;
  localparam int  DONE_CYCLE = 23;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       q = 1'b0;
  logic       force_code = 1'b0;
  logic [4:0] code = 5'b00000;
  logic [4:0] trim;
  logic       cal;
  logic       cal_rel;
  logic       cal_fire;
  logic       done;

  sense_cal dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .q          (q),
    .trim_force (force_code),
    .trim_code  (code),
    .trim       (trim),
    .cal        (cal),
    .cal_rel    (cal_rel),
    .cal_fire   (cal_fire),
    .done       (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("  FAIL %s", message);
    end
  endtask

  // Comparator latch model
  // In threshold mode q is 1 when the trim is above the threshold, so the search should return the threshold itself.
  bit        use_votes = 1'b0;
  int        threshold = 16;
  bit [0:14] votes;
  int        decisions = 0;

  always @(posedge cal_fire) begin
    bit decision;
    if (use_votes) decision = (decisions < 15) ? votes[decisions] : 1'b0;
    else           decision = (int'(trim) > threshold);
    decisions++;
    q <= #2 decision;
  end

  // Record pulse timing
  bit  monitor = 1'b0;
  real release_edge;
  real fire_start[0:63];
  real fire_width[0:63];
  int  fire_count = 0;
  int  fall_count = 0;
  int  fire_without_cal = 0;
  real done_rise = -1.0;
  int  unknown_count = 0;

  always @(posedge cal_fire) if (monitor) begin
    if (fire_count < 64) fire_start[fire_count] = $realtime - release_edge;
    if (!cal) fire_without_cal++;
    fire_count++;
  end

  always @(negedge cal_fire) if (monitor && fall_count < fire_count) begin
    if (fall_count < 64) fire_width[fall_count] = $realtime - release_edge - fire_start[fall_count];
    fall_count++;
  end

  always @(posedge done) if (monitor && done_rise < 0.0) done_rise = $realtime - release_edge;

  // Look for unknown outputs just after every clock edge
  always @(clk) if (monitor) begin
    #1;
    if (^{trim, cal, cal_rel, cal_fire, done} === 1'bx) unknown_count++;
  end

  // Watch every clock edge from the first one
  // rst_n starts low without an edge, so the first rising clock edge is what resets the block.
  int unknown_total = 0;
  int release_in_reset = 0;
  int release_rises = 0;

  initial begin
    @(posedge clk);
    forever begin
      #1;
      if (^{trim, cal, cal_rel, cal_fire, done} === 1'bx) unknown_total++;
      if (!rst_n && cal_rel !== 1'b0) release_in_reset++;
      @(clk);
    end
  end

  always @(posedge cal_rel) release_rises++;

  // Record release timing
  // Samples are taken a quarter cycle after every clock edge, one for each half cycle after release.
  localparam int SLOTS = 128;
  bit   tracking = 1'b0;
  real  release_rise[0:63];
  real  release_fall[0:63];
  int   release_rise_count = 0;
  int   release_fall_count = 0;
  logic release_sample[0:SLOTS-1];

  always @(posedge cal_rel) if (tracking) begin
    if (release_rise_count < 64) release_rise[release_rise_count] = $realtime - release_edge;
    release_rise_count++;
  end

  always @(negedge cal_rel) if (tracking) begin
    if (release_fall_count < 64) release_fall[release_fall_count] = $realtime - release_edge;
    release_fall_count++;
  end

  always @(clk) begin
    int slot;
    #(PERIOD / 4);
    if (tracking) begin
      slot = $rtoi(($realtime - release_edge) / (PERIOD / 2));
      if (slot >= 0 && slot < SLOTS) release_sample[slot] = cal_rel;
    end
  end

  // Expected result from the same vote rule
  function automatic int reference_code();
    int result = 0;
    for (int b = 4; b >= 0; b--) begin
      int ones = 0;
      for (int k = 0; k < 3; k++) begin
        bit decision;
        if (use_votes) decision = votes[3 * (4 - b) + k];
        else           decision = ((result | (1 << b)) > threshold);
        ones += decision;
      end
      if (ones < 2) result |= (1 << b);
    end
    return result;
  endfunction

  // Reset the block and release it just after a rising edge
  task automatic reset_and_release();
    @(negedge clk);
    #3 rst_n = 1'b0;
    #1;
    if (force_code)
      check(cal === 1'b0 && trim === code && done === 1'b1 && cal_fire === 1'b0 && cal_rel === 1'b0,
            $sformatf("forced reset state: cal=%b trim=%b done=%b cal_fire=%b cal_rel=%b",
                      cal, trim, done, cal_fire, cal_rel));
    else
      check(cal === 1'b1 && trim === 5'b10000 && done === 1'b0 && cal_fire === 1'b0 && cal_rel === 1'b0,
            $sformatf("reset state: cal=%b trim=%b done=%b cal_fire=%b cal_rel=%b",
                      cal, trim, done, cal_fire, cal_rel));
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;
    @(posedge clk);
    release_edge = $realtime;
  endtask

  // Run one full search and check it
  task automatic run_search(input string name);
    int cycle;
    int expected;
    int fire_cycle;
    bit timing_ok;
    bit width_ok;
    bit cover_ok;
    bit rise_ok;
    bit fall_ok;
    bit low_ok;
    bit expect_high[0:SLOTS-1];
    int slot;
    int last_slot;
    int runs;
    int ends;
    logic [4:0] final_trim;

    $display("run %s", name);
    expected = reference_code();
    decisions = 0;
    fire_count = 0;
    fall_count = 0;
    fire_without_cal = 0;
    done_rise = -1.0;
    unknown_count = 0;
    release_rise_count = 0;
    release_fall_count = 0;
    for (int k = 0; k < SLOTS; k++) release_sample[k] = 1'bx;
    monitor = 1'b1;
    reset_and_release();
    tracking = 1'b1;

    // Run with a cycle bound
    cycle = 0;
    while (!done && cycle < CYCLE_LIMIT) begin
      @(posedge clk);
      cycle++;
    end
    #1;
    final_trim = trim;

    // Hold after done
    repeat (10) @(posedge clk);
    #1;
    monitor = 1'b0;
    tracking = 1'b0;
    last_slot = $rtoi(($realtime - release_edge) / (PERIOD / 2)) - 1;

    check(done === 1'b1, $sformatf("%s: done never rose within %0d cycles", name, CYCLE_LIMIT));
    check(done_rise == DONE_CYCLE * PERIOD,
          $sformatf("%s: done rose %0.3f cycles after release, expected %0d", name, done_rise / PERIOD, DONE_CYCLE));
    check(fire_count == 15, $sformatf("%s: %0d cal_fire pulses, expected 15", name, fire_count));

    timing_ok = (fire_count == 15);
    for (int i = 0; i < 15 && i < fire_count; i++) begin
      fire_cycle = 3 + 4 * (i / 3) + (i % 3);
      if (fire_start[i] != fire_cycle * PERIOD) begin
        timing_ok = 1'b0;
        $display("  pulse %0d started at cycle %0.3f, expected %0d", i, fire_start[i] / PERIOD, fire_cycle);
      end
    end
    check(timing_ok, $sformatf("%s: three pulses per bit in cycles 3-5, 7-9, 11-13, 15-17, 19-21", name));

    width_ok = (fall_count == fire_count);
    for (int i = 0; i < fall_count && i < 64; i++)
      if (fire_width[i] != PERIOD / 2) begin
        width_ok = 1'b0;
        $display("  pulse %0d lasted %0.3f ns", i, fire_width[i]);
      end
    check(width_ok, $sformatf("%s: every pulse lasts half a cycle", name));

    check(fire_without_cal == 0, $sformatf("%s: %0d pulses with cal low", name, fire_without_cal));

    // Compare cal_rel with the pulses seen
    // A pulse on the rising edge right after another one keeps cal_rel high across the shared falling edge.
    for (int k = 0; k < SLOTS; k++) expect_high[k] = 1'b0;
    cover_ok = 1'b1;
    rise_ok = 1'b1;
    fall_ok = 1'b1;
    runs = 0;
    ends = 0;
    for (int i = 0; i < fire_count && i < 64; i++) begin
      slot = $rtoi(fire_start[i] / (PERIOD / 2) + 0.5);
      if (slot >= 1 && slot < SLOTS) begin
        expect_high[slot - 1] = 1'b1;
        expect_high[slot] = 1'b1;
        if (release_sample[slot - 1] !== 1'b1 || release_sample[slot] !== 1'b1) begin
          cover_ok = 1'b0;
          $display("  pulse %0d: cal_rel was %b before it and %b during it", i,
                   release_sample[slot - 1], release_sample[slot]);
        end
      end
      if (i == 0 || fire_start[i] - fire_start[i - 1] != PERIOD) begin
        if (runs >= release_rise_count || release_rise[runs] != fire_start[i] - PERIOD / 2) begin
          rise_ok = 1'b0;
          $display("  pulse %0d: no cal_rel rise at cycle %0.3f", i, (fire_start[i] - PERIOD / 2) / PERIOD);
        end
        runs++;
      end
      if (i == fire_count - 1 || fire_start[i + 1] - fire_start[i] != PERIOD) begin
        if (ends >= release_fall_count || release_fall[ends] != fire_start[i] + fire_width[i]) begin
          fall_ok = 1'b0;
          $display("  pulse %0d: no cal_rel fall at cycle %0.3f", i, (fire_start[i] + fire_width[i]) / PERIOD);
        end
        ends++;
      end
    end
    check(cover_ok, $sformatf("%s: cal_rel high for half a cycle before every pulse and throughout it", name));
    check(rise_ok && release_rise_count == runs,
          $sformatf("%s: %0d cal_rel rises, expected %0d, each half a cycle before a pulse", name,
                    release_rise_count, runs));
    check(fall_ok && release_fall_count == ends,
          $sformatf("%s: %0d cal_rel falls, expected %0d, each on the edge that ends a pulse", name,
                    release_fall_count, ends));

    low_ok = 1'b1;
    for (int k = 0; k <= last_slot && k < SLOTS; k++)
      if (!expect_high[k] && release_sample[k] !== 1'b0) begin
        low_ok = 1'b0;
        $display("  cal_rel was %b in half cycle %0d", release_sample[k], k);
      end
    check(low_ok, $sformatf("%s: cal_rel low after release, in every update cycle and after done", name));
    check(final_trim == expected, $sformatf("%s: trim %0d, reference %0d", name, final_trim, expected));
    if (!use_votes)
      check(final_trim == threshold, $sformatf("%s: trim %0d, threshold %0d", name, final_trim, threshold));
    check(trim == final_trim && done === 1'b1 && cal === 1'b0 && cal_rel === 1'b0,
          $sformatf("%s: outputs did not hold after done (trim=%b done=%b cal=%b cal_rel=%b)",
                    name, trim, done, cal, cal_rel));
    check(unknown_count == 0, $sformatf("%s: %0d samples with unknown outputs", name, unknown_count));
    $display("  trim %0d (%b), done after %0.0f cycles, %0d pulses, %0d line releases",
             final_trim, final_trim, done_rise / PERIOD, fire_count, release_rise_count);
  endtask

  task automatic run_threshold(input int value);
    use_votes = 1'b0;
    threshold = value;
    run_search($sformatf("threshold %0d", value));
  endtask

  task automatic run_votes(input bit [0:14] pattern, input string name);
    use_votes = 1'b1;
    votes = pattern;
    run_search(name);
  endtask

  // Hold a code through reset with force high
  task automatic run_force();
    int rises;
    int releases;
    int bad;
    $display("run force");
    monitor = 1'b1;
    unknown_count = 0;
    force_code = 1'b1;
    code = 5'b00111;
    reset_and_release();

    rises = fire_count;
    releases = release_rises;
    bad = 0;
    for (int cycle = 0; cycle < CYCLE_LIMIT; cycle++) begin
      if (cycle == 20) code = 5'b11001;
      @(negedge clk);
      if (trim !== code || cal !== 1'b0 || cal_fire !== 1'b0 || cal_rel !== 1'b0 || done !== 1'b1) bad++;
    end
    monitor = 1'b0;

    check(bad == 0,
          $sformatf("force: %0d cycles where trim did not follow code or cal, cal_rel, cal_fire, done were wrong", bad));
    check(fire_count == rises, "force: cal_fire pulsed");
    check(release_rises == releases, "force: cal_rel rose");
    check(unknown_count == 0, $sformatf("force: %0d samples with unknown outputs", unknown_count));
    force_code = 1'b0;
  endtask

  // Apply and release the override out of reset
  // The pin passes a two-flop synchroniser, so it acts on the second rising edge after it changes.
  task automatic run_live_override();
    int  fires;
    int  releases;
    real start;
    real cycles;
    $display("run override during a search");
    use_votes = 1'b0;
    threshold = 13;
    decisions = 0;
    fire_count = 0;
    fall_count = 0;
    unknown_count = 0;
    done_rise = -1.0;
    monitor = 1'b1;
    reset_and_release();
    repeat (8) @(posedge clk);
    @(negedge clk);
    #3;
    code = 5'b00101;
    force_code = 1'b1;
    @(posedge clk);
    #1;
    check(done === 1'b0 && trim !== code,
          $sformatf("override: acted before the synchroniser (done=%b trim=%b)", done, trim));
    @(posedge clk);
    #1;
    check(done === 1'b1 && cal === 1'b0 && trim === code,
          $sformatf("override: not in effect on the second edge (done=%b cal=%b trim=%b)", done, cal, trim));
    @(negedge clk);
    #1;
    fires = fire_count;
    releases = release_rises;
    repeat (10) @(posedge clk);
    #1;
    check(cal_fire === 1'b0 && cal_rel === 1'b0 && fire_count == fires && release_rises == releases,
          "override: the search went on firing");

    $display("run release of the override");
    @(negedge clk);
    #3;
    force_code = 1'b0;
    @(posedge clk);
    #1;
    check(done === 1'b1 && trim === code,
          $sformatf("release: acted before the synchroniser (done=%b trim=%b)", done, trim));
    @(posedge clk);
    #1;
    check(done === 1'b0 && cal === 1'b1 && trim === 5'b10000,
          $sformatf("release: no new search on the second edge (done=%b cal=%b trim=%b)", done, cal, trim));
    start = $realtime - 1.0;
    fire_count = 0;
    done_rise = -1.0;
    repeat (CYCLE_LIMIT) @(posedge clk);
    #1;
    monitor = 1'b0;
    cycles = (done_rise + release_edge - start) / PERIOD;
    check(done === 1'b1 && trim == threshold && fire_count == 15,
          $sformatf("release: new search gave trim %0d with %0d pulses, threshold %0d", trim, fire_count, threshold));
    check(cycles == DONE_CYCLE - 1,
          $sformatf("release: done %0.3f cycles after the override fell away, expected %0d", cycles, DONE_CYCLE - 1));
    check(unknown_count == 0, $sformatf("override: %0d samples with unknown outputs", unknown_count));
    $display("  trim %0d, done %0.0f cycles after the override fell away", trim, cycles);
  endtask

  // Reset during a search
  task automatic run_abort();
    $display("run reset during search");
    use_votes = 1'b0;
    threshold = 5;
    reset_and_release();
    repeat (12) @(posedge clk);
    #4;
    check(cal_fire === 1'b1 && cal_rel === 1'b1,
          $sformatf("abort: no decision under way before reset (cal_fire=%b cal_rel=%b)", cal_fire, cal_rel));
    rst_n = 1'b0;
    #1;
    check(cal === 1'b1 && trim === 5'b10000 && done === 1'b0 && cal_fire === 1'b0 && cal_rel === 1'b0,
          $sformatf("abort: outputs not reset at once (cal=%b trim=%b done=%b cal_fire=%b cal_rel=%b)",
                    cal, trim, done, cal_fire, cal_rel));
  endtask

  initial begin
    $display("sense_cal testbench");

    // Sweep thresholds
    run_threshold(0);
    run_threshold(31);
    run_threshold(16);
    run_threshold(15);
    run_threshold(9);
    run_threshold(22);
    run_threshold(9);

    // Split votes
    run_votes(15'b100_011_010_101_001, "votes 100 011 010 101 001");
    run_votes(15'b011_100_110_001_101, "votes 011 100 110 001 101");

    run_force();
    run_live_override();
    run_abort();
    run_threshold(22);

    // Check the whole run from the first clock edge
    $display("run whole-run checks");
    check(unknown_total == 0, $sformatf("%0d clock edges with unknown outputs since the first one", unknown_total));
    check(release_in_reset == 0, $sformatf("%0d clock edges in reset with cal_rel not low", release_in_reset));

    if (failed > 0) $fatal(1, "sense_cal testbench failed");
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
