`timescale 1ns / 1ps

// ngspice d_cosim maps ports by position, so the logic sees one input and one output vector
module rake_cal_cosim (
    input  logic [3:0] din,
    output logic [8:0] dout
);

  rake_cal logic_core (
      .clk  (din[0]),
      .en   (din[1]),
      .ready(din[2]),
      .cmp  (din[3]),
      .cal  (dout[0]),
      .code (dout[6:1]),
      .done (dout[7]),
      .sat  (dout[8])
  );

endmodule
