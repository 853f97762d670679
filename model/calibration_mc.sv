// Calibration over offset draws

`timescale 1ns / 1ps

module calibration_mc;

  parameter int  DRAWS = 1000;
  parameter int  SEED = 1;
  parameter real SIGMA_MV = 5.0;
  parameter real STEP_MV = 1.888;
  parameter real BIN_MV = 0.25;
  parameter int  CYCLE_LIMIT = 40;

  localparam real PERIOD = 20.0;
  localparam int  BINS = 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        q;
  logic [4:0]  trim;
  logic        cal;
  logic        cal_rel;
  logic        cal_fire;
  logic        done;
  real         iref = 10.0e-6;
  real         vdd = 1.8;
  real         vss = 0.0;

  sense_cal logic_block (
    .clk        (clk),
    .rst_n      (rst_n),
    .q          (q),
    .trim_force (1'b0),
    .trim_code  (5'd0),
    .trim       (trim),
    .cal        (cal),
    .cal_rel    (cal_rel),
    .cal_fire   (cal_fire),
    .done       (done)
  );

  // Held as in calibration: PRE_B high, column 0 selected, every wordline off
  medlar_sense #(
    .STEP_MV (STEP_MV)
  ) model (
    .wl_in    (16'd0),
    .pre_b    (1'b1),
    .sel      (16'd1),
    .we       (1'b0),
    .d        (1'b0),
    .sae      (1'b0),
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

  integer seed = SEED;

  // Draw a normal deviate by Box-Muller from two uniform draws
  function real gaussian();
    real u1;
    real u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  real residual [DRAWS];
  int  histogram [BINS + 2];
  int  saturated = 0;
  int  beyond_2 = 0;
  int  beyond_4 = 0;
  int  timeouts = 0;
  real drawn_sum = 0.0;
  real drawn_square_sum = 0.0;
  real drawn_worst = 0.0;
  real sum = 0.0;
  real square_sum = 0.0;
  real mean;
  real sigma;
  int  worst = 0;
  int  bin;
  int  cycles;
  int  tallest;
  real offset;
  string bar;

  initial begin
    $display("calibration_mc: %0d draws, sigma %.2f mV, step %.3f mV, seed %0d", DRAWS, SIGMA_MV, STEP_MV, SEED);
    foreach (histogram[i]) histogram[i] = 0;

    for (int draw = 0; draw < DRAWS; draw++) begin
      // Draw the offset with reset held
      rst_n = 1'b0;
      offset = SIGMA_MV * gaussian();
      model.offset_mv = offset;
      drawn_sum += offset;
      drawn_square_sum += offset ** 2;
      if (magnitude(offset) > magnitude(drawn_worst)) drawn_worst = offset;
      repeat (2) @(negedge clk);
      rst_n = 1'b1;

      // Run the search to done
      cycles = 0;
      while (!(done === 1'b1) && cycles < CYCLE_LIMIT) begin
        @(negedge clk);
        cycles++;
      end
      if (done !== 1'b1) timeouts++;

      // Take the residual as the read trip point at the final code
      residual[draw] = model.trip_mv(trim, 1'b0);
      sum += residual[draw];
      square_sum += residual[draw] ** 2;
      if (magnitude(residual[draw]) > magnitude(residual[worst])) worst = draw;
      if (magnitude(residual[draw]) > 2.0) beyond_2++;
      if (magnitude(residual[draw]) > 4.0) beyond_4++;
      if (trim == 5'd0 || trim == 5'd31) saturated++;
      if (residual[draw] < -BIN_MV * BINS / 2) bin = 0;
      else if (residual[draw] >= BIN_MV * BINS / 2) bin = BINS + 1;
      else bin = 1 + int'($floor(residual[draw] / BIN_MV + BINS / 2));
      histogram[bin]++;

      if ((draw + 1) % 250 == 0) $display("calibration_mc: %0d draws done", draw + 1);
    end

    // Report the distribution
    mean = drawn_sum / DRAWS;
    sigma = $sqrt(drawn_square_sum / DRAWS - mean ** 2);
    $display("offset drawn mean %.3f mV, sigma %.3f mV, worst %.3f mV", mean, sigma, drawn_worst);
    mean = sum / DRAWS;
    sigma = $sqrt(square_sum / DRAWS - mean ** 2);
    $display("residual mean %.3f mV, sigma %.3f mV, worst %.3f mV (draw %0d)", mean, sigma, residual[worst], worst);
    tallest = 1;
    foreach (histogram[i]) if (histogram[i] > tallest) tallest = histogram[i];
    $display("histogram, %.2f mV bins:", BIN_MV);
    for (int i = 0; i < BINS + 2; i++) begin
      bar = "";
      repeat ((histogram[i] * 50 + tallest - 1) / tallest) bar = {bar, "#"};
      if (i == 0)
        $display("  below %6.2f mV  %4d %s", -BIN_MV * BINS / 2, histogram[i], bar);
      else if (i == BINS + 1)
        $display("  above %6.2f mV  %4d %s", BIN_MV * BINS / 2, histogram[i], bar);
      else
        $display("  %6.2f %6.2f mV  %4d %s", BIN_MV * (i - 1 - BINS / 2), BIN_MV * (i - BINS / 2), histogram[i], bar);
    end
    $display("beyond 4 mV: %0d", beyond_4);
    $display("beyond 2 mV: %0d", beyond_2);
    $display("saturated codes: %0d", saturated);
    $display("searches without done: %0d", timeouts);
    $finish;
  end

endmodule
