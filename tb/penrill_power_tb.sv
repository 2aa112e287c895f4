`timescale 1ns / 1ps

module penrill_power_tb;

  localparam real Period = 100.0;
  localparam int  RampLimit = 100;
  localparam int  HoldCycles = 400;
  localparam int  IdleCycles = 400;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       high_range = 1'b1;
  logic [4:0] code = 5'd31;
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

  string window;
  string vcd;

  // Each window starts and stops a quarter period after a rising edge, away from every change,
  // so OpenSTA counts whole cycles between the first and last time of the file.
  task automatic open_window();
    $dumpfile(vcd);
    $dumpvars(0, dut);
  endtask

  task automatic close_window();
    // icarus writes no time after the last change, so one is forced at the window's end
    $dumpall;
    $finish;
  endtask

  task automatic quarter_after_edge();
    @(posedge clk);
    #(Period / 4.0);
  endtask

  initial begin
    if (!$value$plusargs("window=%s", window) || !(window == "ramp" || window == "hold" || window == "idle"))
      $fatal(1, "give +window=ramp, +window=hold or +window=idle");
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "give +vcd=FILE");

    // rst_n and en start unknown and fall together, so that the clear reaches the flip-flops
    // on the gated clock, which see no edge before en
    #(Period / 20.0);
    rst_n = 1'b0;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #(Period / 4.0) rst_n = 1'b1;
    repeat (20) @(posedge clk);

    // the range register takes the high range after en, so the ramp starts with its flip
    quarter_after_edge();
    if (window == "ramp") open_window();
    #(Period / 20.0) en = 1'b1;

    // ramp from 0 to 31, settle window and ready
    begin
      int count;
      count = 0;
      while (ready !== 1'b1 && count < RampLimit) begin
        @(posedge clk);
        count++;
      end
      if (ready !== 1'b1) $fatal(1, "no ready within %0d cycles", RampLimit);
      if (on !== 5'd31 || cas_en !== 1'b1 || settle !== 1'b0) $fatal(1, "ready at code %0d", on);
      $display("ramp = %0d cycles", count);
    end
    #(Period / 4.0);
    if (window == "ramp") close_window();

    // code 31 held with the clock running
    repeat (20) @(posedge clk);
    #(Period / 4.0);
    if (window == "hold") begin
      open_window();
      repeat (HoldCycles) @(posedge clk);
      #(Period / 4.0);
      if (on !== 5'd31 || ready !== 1'b1) $fatal(1, "code 31 was not held");
      $display("hold = %0d cycles", HoldCycles);
      close_window();
    end

    // disabled after the ramp, with the clock running and the sequencer's clock gated
    #(Period / 20.0) en = 1'b0;
    repeat (20) @(posedge clk);
    #(Period / 4.0);
    open_window();
    repeat (IdleCycles) @(posedge clk);
    #(Period / 4.0);
    if (idle !== 1'b1 || on !== 5'd0 || cas_en !== 1'b0 || ready !== 1'b0) $fatal(1, "the sequencer was not idle");
    $display("idle = %0d cycles", IdleCycles);
    close_window();
  end

endmodule
