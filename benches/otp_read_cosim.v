// ---------------------------------------------------------------------------
// otp_read_cosim.v: OTP read path as one d_cosim instance
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// One input and one output vector: d_cosim maps its node lists onto the
// ports in order, and the first node of a vector onto its MSB.
module otp_read_cosim (
  input  wire [22:0] in,
  output wire [15:0] out
);
  cedaro_otp_read read (
    .clk      (in[22]),
    .rst_n    (in[21]),
    .pin_mode (in[20]),
    .s_pin    (in[19:14]),
    .l_pin    (in[13:8]),
    .otp_data (in[7:0]),
    .otp_rd   (out[15]),
    .otp_addr (out[14]),
    .s        (out[13:8]),
    .l        (out[7:2]),
    .fault    (out[1]),
    .done     (out[0])
  );
endmodule
