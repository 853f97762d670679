// Reset test of the calibration logic

`timescale 1ns / 1ps

// One block from power-up, with its own inputs
module reset_case #(
  parameter string NAME = "defined inputs",
  parameter bit    Q_UNKNOWN = 1'b0,
  parameter bit    FORCED = 1'b0,
  parameter int    ABORT_CYCLE = 0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic sampling,
  output int   unknown,
  output int   samples,
  output int   decisions
);

  localparam int THRESHOLD = 11;

  logic       q;
  logic       case_rst_n;
  logic       trim_force = FORCED;
  logic [4:0] trim_code = 5'b01010;
  logic [4:0] trim;
  logic       cal;
  logic       cal_rel;
  logic       cal_fire;
  logic       done;
  logic       abort_n = 1'b1;

  assign case_rst_n = rst_n && abort_n;

  sense_cal block (
    .clk        (clk),
    .rst_n      (case_rst_n),
    .q          (q),
    .trim_force (trim_force),
    .trim_code  (trim_code),
    .trim       (trim),
    .cal        (cal),
    .cal_rel    (cal_rel),
    .cal_fire   (cal_fire),
    .done       (done)
  );

  // Latch model
  // The latch powers up undecided, so q can stay unknown until the first decision.
  initial begin
    unknown = 0;
    samples = 0;
    decisions = 0;
    q = Q_UNKNOWN ? 1'bx : 1'b0;
  end

  always @(posedge cal_fire) begin
    decisions++;
    q <= #2 (int'(trim) > THRESHOLD);
  end

  // Reset again in the middle of a search
  if (ABORT_CYCLE > 0) begin : abort
    initial begin
      @(posedge rst_n);
      repeat (ABORT_CYCLE) @(posedge clk);
      #4 abort_n = 1'b0;
      #1 if (^{trim, cal, cal_rel, cal_fire, done} === 1'bx) unknown++;
      repeat (3) @(posedge clk);
      #7 abort_n = 1'b1;
    end
  end

  // Sample every output a nanosecond and a quarter cycle after each clock edge
  always @(clk) if (sampling) begin
    #1 count_unknown();
    #4 count_unknown();
  end

  task automatic count_unknown();
    logic [8:0] outputs;
    outputs = {trim, cal, cal_rel, cal_fire, done};
    samples++;
    for (int index = 0; index < 9; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown++;
  endtask

endmodule

module sense_cal_reset_tb;

  localparam real PERIOD = 20.0;
  localparam int  CASES = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic sampling = 1'b0;
  int   unknown [CASES];
  int   samples [CASES];
  int   decisions [CASES];

  always #(PERIOD / 2) clk = ~clk;

  reset_case #(.NAME("defined inputs")) defined_inputs (
    .clk (clk), .rst_n (rst_n), .sampling (sampling),
    .unknown (unknown[0]), .samples (samples[0]), .decisions (decisions[0])
  );

  reset_case #(.NAME("q unknown until the first decision"), .Q_UNKNOWN(1'b1)) q_unknown (
    .clk (clk), .rst_n (rst_n), .sampling (sampling),
    .unknown (unknown[1]), .samples (samples[1]), .decisions (decisions[1])
  );

  reset_case #(.NAME("override held through reset, q unknown"), .Q_UNKNOWN(1'b1), .FORCED(1'b1)) forced (
    .clk (clk), .rst_n (rst_n), .sampling (sampling),
    .unknown (unknown[2]), .samples (samples[2]), .decisions (decisions[2])
  );

  reset_case #(.NAME("reset again at cycle 12, q unknown"), .Q_UNKNOWN(1'b1), .ABORT_CYCLE(12)) abort (
    .clk (clk), .rst_n (rst_n), .sampling (sampling),
    .unknown (unknown[3]), .samples (samples[3]), .decisions (decisions[3])
  );

  initial begin
    int total;
    string names [CASES];
    names = '{defined_inputs.NAME, q_unknown.NAME, forced.NAME, abort.NAME};
    $display("reset: rst_n low from power-up, outputs sampled from the first clock edge");

    // Hold reset for four cycles and release it after a rising edge
    @(posedge clk);
    sampling = 1'b1;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;
    $display("reset: released at %0.1f ns", $realtime);

    // Run past the end of every search, the aborted one included
    repeat (80) @(posedge clk);
    #6;
    sampling = 1'b0;

    total = 0;
    for (int index = 0; index < CASES; index++) begin
      $display("reset: %s: %0d unknown output bits in %0d samples, %0d decisions",
               names[index], unknown[index], samples[index], decisions[index]);
      total += unknown[index];
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
