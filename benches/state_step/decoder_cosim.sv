// The decoder with its ports packed into one input and one output vector for ngspice's d_cosim.
`timescale 1ps / 1ps

module decoder_cosim (
  input  logic [10:0] controls,  // {load, rst_n, phase[5:0], gain[2:0]}
  output logic [17:0] lines      // {idac[6:0], mi, mq, ai, aq, gsw[6:0]}
);

  decoder decoder (
    .load  (controls[10]),
    .rst_n (controls[9]),
    .phase (controls[8:3]),
    .gain  (controls[2:0]),
    .idac  (lines[17:11]),
    .mi    (lines[10]),
    .mq    (lines[9]),
    .ai    (lines[8]),
    .aq    (lines[7]),
    .gsw   (lines[6:0])
  );

endmodule
