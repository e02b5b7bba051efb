// Motnull sequencer with its pins packed into the vectors of the d_cosim instance.
module motnull_cosim (
  input  logic [18:0] in_vec,
  output logic [24:0] out_a,
  output logic [24:0] out_b,
  output logic [24:0] out_c
);

  // d_cosim pin n is in_vec[18 - n], and output n is bit 74 - n of {out_a, out_b, out_c}
  logic [1:5] s1_up, s1_dn, s1_mid, s2_up, s2_dn, s2_mid;
  logic samp, cal, cf_amp, cf_vcm, en1, amp, rstin, rst, s2_top, s2_trk;
  logic s2_rest, s2_cal, s2_calmid, en2, dvalid, trim_flag;
  logic [5:0] trim;
  logic [9:0] dout;
  logic [11:0] status;

  motnull_seq sequencer (
    .clk       (in_vec[18]),
    .rst_n     (in_vec[17]),
    .comp1     (in_vec[16]),
    .comp2     (in_vec[15]),
    .bias_ok   (in_vec[14]),
    .cal_start (in_vec[13]),
    .trim_load (in_vec[12]),
    .trim_in   (in_vec[11:0]),
    .samp, .cal, .s1_up, .s1_dn, .s1_mid, .cf_amp, .cf_vcm, .en1, .amp, .rstin, .rst,
    .s2_top, .s2_trk, .s2_up, .s2_dn, .s2_mid, .s2_rest, .s2_cal, .s2_calmid, .en2,
    .trim, .dout, .dvalid, .status, .trim_flag
  );

  assign out_a = {samp, cal, s1_up, s1_dn, s1_mid, cf_amp, cf_vcm, en1, amp, rstin, rst,
                  s2_top, s2_trk};
  assign out_b = {s2_up, s2_dn, s2_mid, s2_rest, s2_cal, s2_calmid, en2, trim};
  assign out_c = {dout, dvalid, status, trim_flag, 1'b0};

endmodule
