`timescale 1ps / 1ps

module hipxo_qual_tb;

  localparam longint Period = 20_000;
  localparam longint HalfPeriod = Period / 2;
  localparam int ReleaseEdges = 1024;
  localparam int SyncEdges = 2;
  localparam int Segments = 400;
  localparam int ShownFailures = 10;
  localparam int StderrFd = 32'h8000_0002;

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

  // rising edges of clk come at HalfPeriod + k * Period
  always #HalfPeriod clk = ~clk;

  // reference model
  // After a rising edge, released must be high exactly when en was high at each of the
  // ReleaseEdges rising edges before the last SyncEdges, with no reset since. en_seen
  // keeps en as sampled at every rising edge, newest in bit 0.
  logic [ReleaseEdges+SyncEdges-1:0] en_seen = '0;
  logic expected = 1'b0;
  logic next_expected;

  always @(negedge rst_n) begin
    en_seen = '0;
    expected = 1'b0;
  end

  // comparison
  int failures = 0;
  int releases = 0;

  task automatic compare(string edge_name);
    if (released !== expected) begin
      if (failures < ShownFailures)
        $fdisplay(StderrFd, "%0t ps, %s edge of clk: released %b, expected %b", $time,
                  edge_name, released, expected);
      failures++;
    end
  endtask

  always @(posedge clk) begin
    // released still holds its value from before this edge
    compare("rising");

    en_seen = {en_seen[ReleaseEdges+SyncEdges-2:0], en & rst_n};
    next_expected = rst_n && (&en_seen[ReleaseEdges+SyncEdges-1:SyncEdges]);
    if (next_expected && !expected) releases++;
    expected = next_expected;
  end

  always @(negedge clk) compare("falling");

  // stimulus
  integer seed = 1;

  function automatic longint pick(longint low, longint high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // every input change is kept off the rising edges of clk, where the RTL would race
  task automatic pause(longint delay);
    if ((($time + delay) % Period) == HalfPeriod) delay++;
    #delay;
  endtask

  // up to 200 ps either side of a rising edge
  task automatic near_edge;
    @(posedge clk);
    if (pick(0, 1)) #(pick(1, 200));
    else #(Period - pick(1, 200));
  endtask

  // a length of time for en to hold its level
  function automatic longint hold_time;
    case (pick(0, 9))
      0, 1: return pick(1, Period + HalfPeriod);
      2, 3, 4: return pick(2, 60) * Period + pick(1, Period - 1);
      5, 6: return pick(ReleaseEdges - 4, ReleaseEdges + 4) * Period + pick(1, Period - 1);
      default: return pick(ReleaseEdges + SyncEdges, ReleaseEdges + 600) * Period;
    endcase
  endfunction

  task automatic reset_pulse;
    rst_n = 1'b0;
    if (pick(0, 1)) pause(pick(1, HalfPeriod));
    else pause(pick(1, 5) * Period + pick(1, Period - 1));
    rst_n = 1'b1;
  endtask

  initial begin
    longint span, lead;

    pause(2_000);
    rst_n = 1'b0;
    pause(3 * Period);
    rst_n = 1'b1;

    repeat (Segments) begin
      if (pick(0, 3) == 0) near_edge();
      en = !en;

      // a reset now and then, anywhere in the segment
      span = hold_time();
      if (pick(0, 7) == 0) begin
        lead = pick(1, span);
        pause(lead);
        reset_pulse();
        pause(span - lead + 1);
      end else begin
        pause(span);
      end
    end

    pause(5 * Period);

    // a run that never reached release would have checked little
    if (releases == 0) begin
      $fdisplay(StderrFd, "no release was expected in the whole run");
      failures++;
    end

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
