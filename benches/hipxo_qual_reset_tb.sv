`timescale 1ns / 1ps

module hipxo_qual_reset_tb;

  localparam real HalfPeriod = 10.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b1;
  wire released;

  hipxo_qual dut (
      .clk,
      .en,
      .rst_n,
      .released
  );

  always #HalfPeriod clk = ~clk;

  wire [0:0] outputs = {released};
  logic [0:0] unknown = '0;

  task automatic sample;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  initial begin
    // rst_n held low from time zero makes no edge for the RTL flops, so the reset
    // is applied shortly after power-up, before the first clk edge
    #2 rst_n = 1'b0;
    #1 sample();
    repeat (3) begin
      @(posedge clk);
      #1 sample();
    end

    // reset let go with en low, then a count under way
    #4 rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 sample();
    end
    en = 1'b1;
    repeat (40) begin
      @(posedge clk);
      #1 sample();
    end

    // reset in the middle of a count, with en held high
    #4 rst_n = 1'b0;
    #1 sample();
    repeat (3) begin
      @(posedge clk);
      #1 sample();
    end
    #4 rst_n = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 sample();
    end

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
