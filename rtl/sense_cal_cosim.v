// Cosimulation wrapper for sense_cal

module sense_cal_cosim (
  input  wire [8:0] in_vec,
  output wire [8:0] out_vec
);

  sense_cal core (
    .rst_n      (in_vec[8]),
    .clk        (in_vec[7]),
    .q          (in_vec[6]),
    .trim_force (in_vec[5]),
    .trim_code  (in_vec[4:0]),
    .trim       (out_vec[8:4]),
    .cal        (out_vec[3]),
    .cal_rel    (out_vec[2]),
    .cal_fire   (out_vec[1]),
    .done       (out_vec[0])
  );

endmodule
