// d_cosim wrapper around tomtick_ctrl with one input and one output vector
module tomtick_cosim (
  input  logic [4:0]  din,
  output logic [13:0] dout
);

  tomtick_ctrl control (
    .clk         (din[0]),
    .crossing    (din[1]),
    .start       (din[2]),
    .rst_n       (din[3]),
    .az_mode     (din[4]),
    .code        (dout[7:0]),
    .reset_gate  (dout[8]),
    .reset_drain (dout[9]),
    .pd          (dout[10]),
    .done        (dout[11]),
    .az          (dout[12]),
    .ref_phase   (dout[13])
  );

endmodule
