`timescale 1ns / 1ps

module penrill_transition_tb;

  localparam real Period = 100.0;
  localparam int  ReadyLimit = 400;
  // the bench averages the pin current over the cycle after each rise of ready
  localparam real Margin = 300.0;
  // The unit drains and the A-SC inner nodes reach 0 V within about 20 ns of idle, and vc and
  // vdump leak down to it within 3 to 5 us, so the wake starts from the idle level of every node.
  localparam real IdleTime = 5000.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       high_range = 1'b0;
  logic [4:0] code = 5'd1;
  wire  [4:0] on;
  wire        cas_en;
  wire        low_range;
  wire        settle;
  wire        idle;
  wire        ready;

  penrill_seq dut (
    .clk(clk), .rst_n(rst_n), .en(en), .high_range(high_range), .code(code),
    .on(on), .cas_en(cas_en), .low_range(low_range), .settle(settle), .idle(idle), .ready(ready)
  );

  always #(Period / 2.0) clk = ~clk;

  // every output edge
  always @(on[0]) $display("edge %.3f on0 %b", $realtime, on[0]);
  always @(on[1]) $display("edge %.3f on1 %b", $realtime, on[1]);
  always @(on[2]) $display("edge %.3f on2 %b", $realtime, on[2]);
  always @(on[3]) $display("edge %.3f on3 %b", $realtime, on[3]);
  always @(on[4]) $display("edge %.3f on4 %b", $realtime, on[4]);
  always @(cas_en) $display("edge %.3f cas_en %b", $realtime, cas_en);
  always @(low_range) $display("edge %.3f low_range %b", $realtime, low_range);
  always @(settle) $display("edge %.3f settle %b", $realtime, settle);
  always @(idle) $display("edge %.3f idle %b", $realtime, idle);
  always @(ready) $display("edge %.3f ready %b", $realtime, ready);

  task automatic await_ready(input string name);
    bit risen;
    risen = 1'b0;
    fork
      begin
        wait (ready === 1'b0);
        wait (ready === 1'b1);
        risen = 1'b1;
      end
      repeat (ReadyLimit) @(posedge clk);
    join_any
    disable fork;
    if (!risen) $fatal(1, "%s: ready did not fall and rise within %0d cycles", name, ReadyLimit);
    if (on !== 5'd1 || cas_en !== 1'b1 || settle !== 1'b0 || idle !== 1'b0)
      $fatal(1, "%s: ready at code %0d", name, on);
    if (low_range !== !high_range) $fatal(1, "%s: ready with the range not applied", name);
    $display("ready %.3f %s", $realtime, name);
  endtask

  // Each pin changes a different fraction of a period after a clock edge, so no change
  // lines up with the sampling edges.
  initial begin
    #(3 * Period + 23.0) rst_n = 1'b1;
    #(4 * Period + 41.0) en = 1'b1;
    await_ready("enable");
    repeat (40) @(posedge clk);
    #(Period * 0.37);
    $display("start %.3f", $realtime);

    #(431.0) high_range = 1'b1;
    $display("pin %.3f high_range 1", $realtime);
    await_ready("raise");

    #(Margin + 17.3) high_range = 1'b0;
    $display("pin %.3f high_range 0", $realtime);
    await_ready("lower");

    #(Margin + 61.9) en = 1'b0;
    $display("pin %.3f en 0", $realtime);
    #(IdleTime + 29.6) en = 1'b1;
    $display("pin %.3f en 1", $realtime);
    await_ready("wake");

    #(Margin);
    $display("stop %.3f", $realtime);
    $finish;
  end

endmodule
