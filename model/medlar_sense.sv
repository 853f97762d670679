// Read path real-number model

`timescale 1ns / 1ps

module medlar_sense #(
  parameter real STEP_MV   = 1.888,
  parameter real OFFSET_MV = 0.0,
  parameter real SPLIT_MV  = 60.0,
  parameter real STROBE_NS = 2.35,
  parameter real READ_NS   = 1.28,
  // IDLE_UA is the bias with the DAC units and sinks, which never switch, from the tt supply
  // breakdown. READ_FC makes up the rest of the 158.8 uA of the tt column run at 100 M reads/s.
  parameter real IDLE_UA   = 33.0,
  parameter real READ_FC   = 1258.0
) (
  input  logic [15:0] wl_in,
  input  logic        pre_b,
  input  logic [15:0] sel,
  input  logic        we,
  input  logic        d,
  input  logic        sae,
  input  logic [4:0]  trim,
  input  logic        cal,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic        cal_rel,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        cal_fire,
  input  var real     iref,
  output logic        q,
  input  var real     vdd,
  input  var real     vss
);

  // Offset before trim, which a testbench may reassign between decisions
  real offset_mv = OFFSET_MV;

  // Differential input added to the data lines, for trip searches
  real drive_mv = 0.0;

  /* verilator lint_off UNUSEDSIGNAL */
  real idd_ua;
  /* verilator lint_on UNUSEDSIGNAL */

  logic cells [16][16];
  logic powered;
  logic wl_any;
  real  wl_rise;
  int   row;
  real  last_read;

  assign powered = (vdd - vss > 1.5) && (iref > 1.0e-6);
  assign wl_any  = |wl_in;

  // Trip point, offset binary in half steps
  // In calibration the half-step unit goes to OUTN, which raises the trip point by half a step,
  // so the search ends on the code whose read trip point is nearest zero.
  function automatic real trip_mv(input logic [4:0] code, input logic calibrating);
    return offset_mv - (real'(code) - 15.5) * STEP_MV + (calibrating ? STEP_MV / 2.0 : 0.0);
  endfunction

  function automatic int one_hot_index(input logic [15:0] lines);
    if (!$onehot(lines)) return -1;
    for (int index = 0; index < 16; index++)
      if (lines[index]) return index;
    return -1;
  endfunction

  // Write through the selected column and wordline
  always_latch
    if (we)
      for (int r = 0; r < 16; r++)
        for (int c = 0; c < 16; c++)
          if (wl_in[r] && sel[c]) cells[r][c] = d;

  // Remember the row of each wordline pulse
  always @(posedge wl_any) begin
    wl_rise <= $realtime;
    row <= one_hot_index(wl_in);
  end

  // Track the supply current from the read rate
  always @(posedge sae) begin
    if (last_read >= 0.0) idd_ua <= IDLE_UA + READ_FC / ($realtime - last_read);
    last_read <= $realtime;
  end

  // Decide at the strobe and hold until the next decision
  // A read whose wordline rises late is held back until READ_NS after the rise.
  always @(posedge sae or posedge cal_fire) begin : sense
    real requested;
    real split;
    int  column;
    logic valid;
    requested = $realtime;
    #(STROBE_NS);

    split = 0.0;
    valid = powered && !$isunknown(trim) && !$isunknown(cal);
    if (!cal && pre_b && (wl_any || wl_rise >= requested)) begin
      /* verilator lint_off ZERODLY */
      if (wl_rise + READ_NS > $realtime) #(wl_rise + READ_NS - $realtime);
      /* verilator lint_on ZERODLY */
      column = one_hot_index(sel);
      if (row < 0 || column < 0 || $isunknown(cells[row][column])) valid = 1'b0;
      else split = cells[row][column] ? SPLIT_MV : -SPLIT_MV;
    end

    if (valid) q <= (split + drive_mv > trip_mv(trim, cal));
    else       q <= 1'bx;
  end

  // Start with no read and q low
  // The SR stage can power up either way, and 0 keeps the first votes defined.
  initial begin
    q = 1'b0;
    idd_ua = IDLE_UA;
    wl_rise = -1.0;
    row = -1;
    last_read = -1.0;
  end

endmodule
