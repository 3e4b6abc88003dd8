`timescale 1ns / 100ps

module hipxo_qual (
    input  logic clk,
    input  logic en,
    input  logic rst_n,
    output logic released
);

  localparam int CountWidth = 10;
  localparam logic [CountWidth-1:0] TerminalCount = '1;

  logic [1:0] enable_sync;
  logic [CountWidth-1:0] count;

  wire enable = enable_sync[1];

  // en is asynchronous to clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) enable_sync <= '0;
    else enable_sync <= {enable_sync[0], en};
  end

  // released feeds the GATE of a latch that is open while clk is low, so it
  // moves only on rising edges of clk, set and clear alike. It is set on the
  // 1024th counted edge and the gate passes the next one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      released <= 1'b0;
    end else if (!enable) begin
      count <= '0;
      released <= 1'b0;
    end else if (count == TerminalCount) begin
      released <= 1'b1;
    end else begin
      count <= count + 1'b1;
    end
  end

endmodule
