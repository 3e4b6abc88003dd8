`timescale 1ns / 100ps

module hipxo_qual_released (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    output logic released
);

  hipxo_qual_cosim cosim (
      .clk,
      .en,
      .rst_n,
      .released
  );

  // skip the count once: load the released state when reset first lets go,
  // so a later restart counts from zero as in the product
  bit loaded = 1'b0;

  task automatic load_released;
    if (!loaded) begin
      cosim.qual.enable_sync = 2'b11;
      cosim.qual.count = '1;
      cosim.qual.released = 1'b1;
      loaded = 1'b1;
    end
  endtask

  always @(posedge rst_n) load_released();

  // a reset already released at time zero makes no edge
  initial #0.1 if (rst_n === 1'b1) load_released();

endmodule
