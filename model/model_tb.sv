// Model trip points and checkerboard

`timescale 1ns / 1ps

module model_tb;

  parameter real STEP_MV = 1.888;
  parameter real OFFSET_MV = 0.0;
  parameter real STROBE_NS = 2.35;
  parameter real READ_NS = 1.28;
  parameter real RESOLUTION_MV = 1.0e-4;

  logic [15:0] wl_in = '0;
  logic        pre_b = 1'b0;
  logic [15:0] sel = '0;
  logic        we = 1'b0;
  logic        d = 1'b0;
  logic        sae = 1'b0;
  logic [4:0]  trim = 5'd16;
  logic        cal = 1'b0;
  logic        cal_rel = 1'b0;
  logic        cal_fire = 1'b0;
  real         iref = 10.0e-6;
  real         vdd = 1.8;
  real         vss = 0.0;
  logic        q;

  medlar_sense #(
    .STEP_MV   (STEP_MV),
    .OFFSET_MV (OFFSET_MV),
    .STROBE_NS (STROBE_NS),
    .READ_NS   (READ_NS)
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

  real q_time = -1.0;
  always @(q) q_time = $realtime;

  // One sense cycle, 5 ns of SAE with the wordline raised as EN would rise
  task automatic sense(input int row, output logic decision, output real delay);
    real start;
    pre_b = 1'b1;
    #1;
    start = $realtime;
    sae = 1'b1;
    if (row >= 0) begin
      #1.06 wl_in[row] = 1'b1;
      #1.5  wl_in[row] = 1'b0;
      #2.44 sae = 1'b0;
    end else begin
      #5 sae = 1'b0;
    end
    #5 decision = q;
    pre_b = 1'b0;
    #2;
    delay = (q_time > start) ? q_time - start : -1.0;
  endtask

  int   errors = 0;
  logic decision;
  real  delay;
  real  low;
  real  high;
  real  slowest = 0.0;

  initial begin
    // Write a checkerboard
    for (int column = 0; column < 16; column++) begin
      sel = 16'b1 << column;
      for (int row = 0; row < 16; row++) begin
        d = ((row + column) % 2 == 1);
        #1 we = 1'b1;
        #1 wl_in[row] = 1'b1;
        #2 wl_in[row] = 1'b0;
        #1 we = 1'b0;
      end
    end

    // Read it back
    for (int column = 0; column < 16; column++) begin
      sel = 16'b1 << column;
      for (int row = 0; row < 16; row++) begin
        sense(row, decision, delay);
        if (decision !== ((row + column) % 2 == 1)) errors++;
        if (delay > slowest) slowest = delay;
      end
    end
    $display("read errors %0d", errors);
    $display("read delay %.4f", slowest);

    // Bisect the drive at every code with every wordline off
    for (int code = 0; code < 32; code++) begin
      trim = code[4:0];
      low = -200.0;
      high = 200.0;
      model.drive_mv = low;
      sense(-1, decision, delay);
      if (decision !== 1'b0) $display("error: code %0d decides %b at %.1f mV", code, decision, low);
      model.drive_mv = high;
      sense(-1, decision, delay);
      if (decision !== 1'b1) $display("error: code %0d decides %b at %.1f mV", code, decision, high);
      while (high - low > RESOLUTION_MV) begin
        model.drive_mv = (low + high) / 2.0;
        sense(-1, decision, delay);
        if (decision === 1'b1) high = model.drive_mv;
        else if (decision === 1'b0) low = model.drive_mv;
        else begin
          $display("error: code %0d decides %b at %.4f mV", code, decision, model.drive_mv);
          break;
        end
      end
      $display("trip %0d %.5f", code, (low + high) / 2.0);
    end
    model.drive_mv = 0.0;
    $display("done");
  end

endmodule
