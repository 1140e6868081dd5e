`timescale 1ns / 1ps

// Window average rounding

module orcite_round96 (
    input  logic signed [15:0] sum,
    output logic signed [8:0]  code
);

  logic [16:0] magnitude;
  logic [16:0] quotient;
  logic [7:0]  limited;

  // Divide the magnitude, rounding halves away from zero
  assign magnitude = sum[15] ? 17'(-$signed({sum[15], sum})) : 17'(sum);
  assign quotient  = (magnitude + 17'd48) / 17'd96;

  // Clamp to the code range
  assign limited = (quotient > 17'd255) ? 8'd255 : quotient[7:0];

  assign code = sum[15] ? -$signed({1'b0, limited}) : $signed({1'b0, limited});

endmodule
