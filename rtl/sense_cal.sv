// Offset trim search

module sense_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       q,
  input  logic       trim_force,
  input  logic [4:0] trim_code,
  output logic [4:0] trim,
  output logic       cal,
  output logic       cal_rel,
  output logic       cal_fire,
  output logic       done
);

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] SEARCH = 2'd2;

  logic [2:0] sync;
  logic       rst_sync_n;
  logic       force_stage;
  logic       forced;
  logic       override;
  logic [1:0] state;
  logic [1:0] phase;
  logic [4:0] trial;
  logic [4:0] result;
  logic [1:0] votes;
  logic       finished;
  logic       fire_rise;
  logic       fire_fall;
  logic       fire_next;
  logic       release_lines;
  logic       majority;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 3'b000;
    else        sync <= {sync[1:0], 1'b1};

  assign rst_sync_n = sync[1];

  // Synchronise the override
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {forced, force_stage} <= 2'b00;
    else        {forced, force_stage} <= {force_stage, trim_force};

  // Take the override straight from the pin until the synchronised copy is valid
  // Benches and testers hold a code with rst_n low, where no flop runs, so the pin can act directly.
  // The direct path closes one edge after the synchronised copy takes over, so done and trim do not
  // glitch at the handover when trim_force is held through reset.
  assign override = forced || (trim_force && !sync[2]);

  // Decide whether the next cycle fires the latch
  assign fire_next = !forced && !finished &&
                     ((state == SETTLE) ||
                      (state == SEARCH && phase != 2'd2 && !(phase == 2'd3 && trial[0])));

  // Vote on three decisions
  assign majority = (votes[0] & votes[1]) | (votes[0] & q) | (votes[1] & q);

  // Step through bits 4 to 0
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state     <= IDLE;
      phase     <= 2'd0;
      trial     <= 5'b10000;
      result    <= 5'b10000;
      votes     <= 2'b00;
      finished  <= 1'b0;
      fire_rise <= 1'b0;
    end else if (forced) begin
      // Hold the search at its start, so releasing the override runs a new calibration
      state     <= IDLE;
      phase     <= 2'd0;
      trial     <= 5'b10000;
      result    <= 5'b10000;
      votes     <= 2'b00;
      finished  <= 1'b0;
    end else begin
      fire_rise <= fire_rise ^ fire_next;

      case (state)
        IDLE:   state <= SETTLE;
        SETTLE: state <= SEARCH;
        default:
          if (!finished) begin
            phase <= phase + 2'd1;
            case (phase)
              2'd0: votes[0] <= q;
              2'd1: votes[1] <= q;
              // Apply the vote on the edge that starts the update cycle, with q as the third decision.
              // The DAC then has a whole cycle to settle before the next bit fires.
              2'd2: result <= (majority ? (result & ~trial) : result) | (trial >> 1);
              default: begin
                trial <= trial >> 1;
                if (trial[0]) finished <= 1'b1;
              end
            endcase
          end
      endcase
    end

  // Follow on the falling edge to end each pulse
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) fire_fall <= 1'b0;
    else             fire_fall <= fire_rise;

  // Release the data lines half a cycle ahead of each pulse
  // fire_next already shows whether the coming rising edge fires. Decisions in consecutive cycles
  // share the falling edge between them, so the lines stay released from the first to the last.
  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) release_lines <= 1'b0;
    else             release_lines <= fire_next;

  // Drive outputs
  // The two fire flops switch on opposite clock edges, so the XOR never sees both inputs move together.
  // A pulse that has started when the override arrives runs to its end and its decision is dropped.
  assign cal_fire = fire_rise ^ fire_fall;
  assign cal_rel  = release_lines;
  assign trim     = override ? trim_code : result;
  assign done     = override || finished;
  assign cal      = !done;

endmodule
