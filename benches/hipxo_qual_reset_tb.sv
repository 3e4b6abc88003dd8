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

  task automatic sample_edges(int edges);
    repeat (edges) begin
      @(posedge clk);
      #1 sample();
    end
  endtask

  // rst_n low for three clk edges, then high for four
  task automatic reset_pulse;
    rst_n = 1'b0;
    #1 sample();
    sample_edges(3);
    #4 rst_n = 1'b1;
    sample_edges(4);
  endtask

  initial begin
    // rst_n held low from time zero makes no edge for the RTL flops, so the reset
    // is applied shortly after power-up, before the first clk edge
    #2 reset_pulse();

    // a count under way after the reset was let go with en low
    en = 1'b1;
    sample_edges(40);

    // reset in the middle of a count, with en held high
    #4 reset_pulse();

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
