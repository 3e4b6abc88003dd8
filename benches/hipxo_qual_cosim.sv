`timescale 1ns / 100ps

module hipxo_qual_cosim (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    output logic released
);

  logic reset_n = 1'b1;

  hipxo_qual qual (
      .clk,
      .en,
      .rst_n(reset_n),
      .released
  );

  // d_cosim sets the ports before the flops wait on them, so a reset held
  // low from time zero would never reach them: replay it once they wait.
  initial #0 reset_n = rst_n;
  always @(rst_n) reset_n = rst_n;

endmodule
