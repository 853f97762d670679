// Calibration logic with the read path model

`timescale 1ns / 1ps

module sense_cal_model_tb;

  parameter real STEP_MV = 1.888;

  localparam real PERIOD = 20.0;
  localparam int  CYCLE_LIMIT = 40;
  localparam int  DONE_CYCLE = 23;
  localparam int  DECISIONS = 15;
  localparam real FAR_MV = 100.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        trim_force = 1'b0;
  logic [4:0]  trim_code = 5'd0;
  logic [4:0]  trim;
  logic        cal;
  logic        cal_rel;
  logic        cal_fire;
  logic        done;
  logic        q;

  // The column stays selected with every wordline off and the lines precharged
  logic [15:0] wl_in = '0;
  logic        pre_b = 1'b1;
  logic [15:0] sel = 16'h0001;
  logic        we = 1'b0;
  logic        d = 1'b0;
  logic        sae = 1'b0;
  real         iref = 10.0e-6;
  real         vdd = 1.8;
  real         vss = 0.0;

  sense_cal logic_block (
    .clk        (clk),
    .rst_n      (rst_n),
    .q          (q),
    .trim_force (trim_force),
    .trim_code  (trim_code),
    .trim       (trim),
    .cal        (cal),
    .cal_rel    (cal_rel),
    .cal_fire   (cal_fire),
    .done       (done)
  );

  medlar_sense #(
    .STEP_MV (STEP_MV)
  ) model (
    .wl_in    (wl_in),
    .pre_b    (pre_b),
    .sel      (sel),
    .we       (we),
    .d        (d),
    .sae      (sae),
    .trim     (trim),
    .cal      (cal),
    .cal_rel  (cal_rel),
    .cal_fire (cal_fire),
    .iref     (iref),
    .q        (q),
    .vdd      (vdd),
    .vss      (vss)
  );

  always #(PERIOD / 2) clk = ~clk;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) failures++;
    $display("logic: %s %s", condition ? "pass" : "FAIL", message);
  endtask

  // Offset seen by each decision
  // A vote pattern overrides three decisions of one bit with offsets far to either side.
  real offset = 0.0;
  int  vote_bit = -1;
  bit  votes [3];
  int  decision = 0;
  real release_edge = 0.0;
  real done_rise = -1.0;

  function automatic real decision_offset(input int index);
    int first;
    first = 3 * (4 - vote_bit);
    if (vote_bit >= 0 && index >= first && index < first + 3)
      return votes[index - first] ? -FAR_MV : FAR_MV;
    return offset;
  endfunction

  // Count decisions as they fire, and set the next one's offset once each has ended
  always @(posedge cal_fire) decision++;
  always @(negedge cal_fire) model.offset_mv = decision_offset(decision);

  always @(posedge done) if (done_rise < 0.0) done_rise = $realtime - release_edge;

  // Code whose read trip point lies nearest zero
  function automatic int nearest_code(input real offset_mv);
    int  best = 0;
    real best_distance = 1.0e9;
    real distance;
    for (int code = 0; code < 32; code++) begin
      distance = offset_mv - (real'(code) - 15.5) * STEP_MV;
      if (distance < 0.0) distance = -distance;
      if (distance < best_distance) begin
        best = code;
        best_distance = distance;
      end
    end
    return best;
  endfunction

  // Reset the block and release it just after a rising edge
  task automatic reset_and_release();
    @(negedge clk);
    #3 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;
    @(posedge clk);
    release_edge = $realtime;
  endtask

  // Calibrate once and return the code and cycles to done
  task automatic calibrate(input real offset_mv, output int code, output real cycles, output int fired);
    int cycle;
    offset = offset_mv;
    decision = 0;
    model.offset_mv = decision_offset(0);
    done_rise = -1.0;
    reset_and_release();
    cycle = 0;
    while (done !== 1'b1 && cycle < CYCLE_LIMIT + 2) begin
      @(posedge clk);
      cycle++;
    end
    repeat (2) @(posedge clk);
    #1;
    code = done === 1'b1 && !$isunknown(trim) ? int'(trim) : -1;
    cycles = done_rise < 0.0 ? -1.0 : done_rise / PERIOD;
    fired = decision;
  endtask

  // Check one calibration against the expected code
  task automatic check_search(input real offset_mv, input int expected, input string name);
    int  code;
    real cycles;
    int  fired;
    calibrate(offset_mv, code, cycles, fired);
    check(code == expected && cycles == DONE_CYCLE && fired == DECISIONS && cal === 1'b0,
          $sformatf("%s: offset %.3f mV, code %0d, expected %0d, done after %0.2f cycles, %0d decisions",
                    name, offset_mv, code, expected, cycles, fired));
  endtask

  // Check a search whose three decisions on one bit disagree
  // The other decisions see base_mv. The expected code keeps the bits above from base_mv, takes the
  // vote's bit from the majority, and then lies as near base_mv's own code as the remaining bits allow.
  task automatic check_votes(input int bit_index, input bit first, input bit second, input bit third,
                             input real base_mv);
    int unconstrained;
    int low;
    int high;
    int expected;
    bit majority;
    majority = (first + second + third) >= 2;
    unconstrained = nearest_code(base_mv);
    low = (unconstrained & ~((2 << bit_index) - 1)) | ((majority ? 0 : 1) << bit_index);
    high = low | ((1 << bit_index) - 1);
    expected = unconstrained < low ? low : unconstrained > high ? high : unconstrained;
    vote_bit = bit_index;
    votes = '{first, second, third};
    check_search(base_mv, expected, $sformatf("votes %b%b%b on bit %0d", first, second, third, bit_index));
    vote_bit = -1;
  endtask

  // Hold a code through reset and read it back
  task automatic check_override_in_reset(input logic [4:0] code);
    int  bad = 0;
    int  fired;
    trim_force = 1'b1;
    trim_code = code;
    decision = 0;
    reset_and_release();
    for (int cycle = 0; cycle < CYCLE_LIMIT; cycle++) begin
      if (cycle == CYCLE_LIMIT / 2) trim_code = ~code;
      @(negedge clk);
      if (trim !== trim_code || done !== 1'b1 || cal !== 1'b0 || cal_rel !== 1'b0 || cal_fire !== 1'b0) bad++;
    end
    fired = decision;
    check(bad == 0 && fired == 0,
          $sformatf("override through reset: code %0d then %0d, %0d cycles with wrong outputs, %0d decisions",
                    code, ~code, bad, fired));
    trim_force = 1'b0;
  endtask

  // Apply the override after a calibration and release it again
  task automatic check_override_after(input real offset_mv, input logic [4:0] code);
    int  calibrated;
    int  repeated;
    real cycles;
    int  fired;
    bit  late;
    bit  held;
    calibrate(offset_mv, calibrated, cycles, fired);
    @(negedge clk);
    #3;
    trim_code = code;
    trim_force = 1'b1;
    @(posedge clk);
    #1;
    late = (trim === calibrated[4:0] && done === 1'b1);
    @(posedge clk);
    #1;
    held = (trim === code && done === 1'b1 && cal === 1'b0);
    check(late && held, $sformatf("override after calibration: trim %0d read back on the second edge", code));

    // Releasing the override runs a new calibration
    decision = 0;
    @(negedge clk);
    #3;
    trim_force = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check(done === 1'b0 && cal === 1'b1 && trim === 5'b10000,
          $sformatf("override released: search restarted (done=%b cal=%b trim=%b)", done, cal, trim));
    repeat (CYCLE_LIMIT) @(posedge clk);
    #1;
    repeated = done === 1'b1 ? int'(trim) : -1;
    check(repeated == calibrated && decision == DECISIONS,
          $sformatf("override released: new code %0d, first calibration %0d, %0d decisions",
                    repeated, calibrated, decision));
  endtask

  // Apply the override in the middle of a search
  task automatic check_override_during(input real offset_mv, input logic [4:0] code);
    int fired;
    model.offset_mv = offset_mv;
    offset = offset_mv;
    decision = 0;
    reset_and_release();
    repeat (9) @(posedge clk);
    #3;
    trim_code = code;
    trim_force = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    fired = decision;
    repeat (CYCLE_LIMIT) @(posedge clk);
    #1;
    check(trim === code && done === 1'b1 && cal === 1'b0 && decision == fired,
          $sformatf("override during a search: trim %0d read back, %0d decisions after it took effect",
                    trim, decision - fired));
    trim_force = 1'b0;
  endtask

  // Assert reset in the middle of a search, then calibrate again
  task automatic check_reset_during(input real offset_mv, input int cycle);
    bit cleared;
    model.offset_mv = offset_mv;
    offset = offset_mv;
    reset_and_release();
    repeat (cycle) @(posedge clk);
    #4;
    rst_n = 1'b0;
    #1;
    cleared = (cal === 1'b1 && trim === 5'b10000 && done === 1'b0 && cal_fire === 1'b0 && cal_rel === 1'b0);
    check(cleared, $sformatf("reset at cycle %0d: outputs cleared at once (cal=%b trim=%b done=%b fire=%b rel=%b)",
                             cycle, cal, trim, done, cal_fire, cal_rel));
    check_search(offset_mv, nearest_code(offset_mv), $sformatf("search after reset at cycle %0d", cycle));
  endtask

  initial begin
    real range_mv;
    range_mv = 15.5 * STEP_MV;
    $display("logic: step %.3f mV, range +/-%.3f mV", STEP_MV, range_mv);

    // Sweep offsets over the range in quarter steps
    // The grid sits an eighth of a step off each code boundary, so no offset is a tie between two codes.
    for (int index = -62; index < 62; index++) begin
      real offset_mv;
      offset_mv = (index + 0.5) * STEP_MV / 4.0;
      check_search(offset_mv, nearest_code(offset_mv), "sweep");
    end

    // Saturate beyond the range
    check_search(range_mv + 0.3 * STEP_MV, 31, "beyond range");
    check_search(range_mv + 3.0 * STEP_MV, 31, "beyond range");
    check_search(FAR_MV, 31, "beyond range");
    check_search(-range_mv - 0.3 * STEP_MV, 0, "beyond range");
    check_search(-range_mv - 3.0 * STEP_MV, 0, "beyond range");
    check_search(-FAR_MV, 0, "beyond range");

    // Outvote one decision
    // Each base offset alone would set the voted bit against the majority, so the code shows it.
    check_votes(4, 1'b1, 1'b0, 1'b0, -10.0);
    check_votes(4, 1'b0, 1'b1, 1'b1, 10.0);
    check_votes(4, 1'b0, 1'b0, 1'b1, -10.0);
    check_votes(4, 1'b1, 1'b1, 1'b0, 10.0);
    check_votes(2, 1'b1, 1'b0, 1'b0, -5.3 * STEP_MV);
    check_votes(2, 1'b0, 1'b1, 1'b1, -2.3 * STEP_MV);
    check_votes(0, 1'b1, 1'b0, 1'b0, -1.3 * STEP_MV);
    check_votes(0, 1'b0, 1'b1, 1'b1, 1.7 * STEP_MV);

    // Override and readback
    check_override_in_reset(5'b00111);
    check_override_after(7.3, 5'b11001);
    check_override_during(-4.1, 5'b00010);

    // Reset in the middle of a search
    check_reset_during(12.4, 6);
    check_reset_during(-20.7, 15);

    $display("logic: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung run
  initial begin
    #(PERIOD * 20000);
    $display("logic: FAIL time limit reached after %0d checks", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
