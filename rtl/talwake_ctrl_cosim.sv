module talwake_ctrl_cosim (
  input  logic [11:0] pins_in,
  output logic [6:0]  pins_out
);

  talwake_ctrl controller (
    .ref_clk  (pins_in[0]),
    .rst_n    (pins_in[1]),
    .lo_div4  (pins_in[2]),
    .decision (pins_in[3]),
    .target   (pins_in[11:4]),
    .code     (pins_out[3:0]),
    .comp_clk (pins_out[4]),
    .ready    (pins_out[5]),
    .mark     (pins_out[6])
  );

endmodule
