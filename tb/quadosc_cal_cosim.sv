`timescale 1ns / 1ps

// one input and one output vector, as d_cosim maps them
module quadosc_cal_cosim (
    input  logic [4:0] pins_in,
    output logic [7:0] pins_out
);

  quadosc_cal cal (
      .clk   (pins_in[4]),
      .rst_n (pins_in[3]),
      .en    (pins_in[2]),
      .bgood (pins_in[1]),
      .cmp   (pins_in[0]),
      .code  (pins_out[7:3]),
      .done  (pins_out[2]),
      .strobe(pins_out[1]),
      .dump  (pins_out[0])
  );

endmodule
