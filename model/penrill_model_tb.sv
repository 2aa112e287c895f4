`timescale 1ns / 1ps

module penrill_model_tb;

  parameter real GroupHigh0 = 256e-6;
  parameter real GroupHigh1 = 512e-6;
  parameter real GroupHigh2 = 1024e-6;
  parameter real GroupHigh3 = 2048e-6;
  parameter real GroupHigh4 = 4096e-6;
  parameter real GroupLow0 = 64e-6;
  parameter real GroupLow1 = 128e-6;
  parameter real GroupLow2 = 256e-6;
  parameter real GroupLow3 = 512e-6;
  parameter real GroupLow4 = 1024e-6;
  parameter real OutputResistanceHigh = 300e3;
  parameter real OutputResistanceLow = 1.2e6;
  parameter real PoleClosed = 1.0e6;
  parameter real PoleOpen = 3.5e3;
  parameter real LeakageOffsetHigh = 0.0;
  parameter real LeakageOffsetLow = 0.0;
  parameter bit HighRange = 1'b1;

  // fs, linearity or spectrum
  parameter Record = "fs";

  localparam real Period = 100.0;
  localparam real Pi = 3.141592653589793;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       high_range = HighRange;
  logic [4:0] code = 5'd31;
  real        pin_voltage = 2.0;
  real        pin_current;
  logic       ready;

  penrill_model #(
    .GroupHigh0(GroupHigh0), .GroupHigh1(GroupHigh1), .GroupHigh2(GroupHigh2),
    .GroupHigh3(GroupHigh3), .GroupHigh4(GroupHigh4),
    .GroupLow0(GroupLow0), .GroupLow1(GroupLow1), .GroupLow2(GroupLow2),
    .GroupLow3(GroupLow3), .GroupLow4(GroupLow4),
    .OutputResistanceHigh(OutputResistanceHigh), .OutputResistanceLow(OutputResistanceLow),
    .PoleClosed(PoleClosed), .PoleOpen(PoleOpen),
    .LeakageOffsetHigh(LeakageOffsetHigh), .LeakageOffsetLow(LeakageOffsetLow)
  ) sink (
    .clk(clk), .rst_n(rst_n), .en(en), .high_range(high_range), .code(code),
    .pin_voltage(pin_voltage), .pin_current(pin_current), .ready(ready)
  );

  always #(Period / 2.0) clk = ~clk;

  localparam real TauOpen = 1.0e9 / (2.0 * Pi * PoleOpen);

  task automatic start_sink(input logic [4:0] target);
    code = target;
    #(3.0 * Period) rst_n = 1'b1;
    #(2.0 * Period) en = 1'b1;
    wait (ready);
  endtask

  // full scale, once the open filter's tail is under 1e-8 of the offset
  task automatic full_scale;
    start_sink(5'd31);
    #(20.0 * TauOpen);
    if (!ready) $fatal(1, "ready fell while the code stayed at 31");
    $display("fs_model_ma = %.6f", 1.0e3 * pin_current);
  endtask

  // every code, each read 10 open-filter time constants after ready
  task automatic linearity;
    start_sink(5'd0);
    $display("code current_a");
    $display("0 %.9e", pin_current);
    for (int target = 1; target < 32; target++) begin
      code = target[4:0];
      fork : reach
        wait (sink.sequencer.on == target[4:0] && ready);
        begin
          #(100.0 * Period);
          $fatal(1, "code %0d not reached with ready", target);
        end
      join_any
      disable reach;
      #(10.0 * TauOpen);
      if (sink.sequencer.on != target[4:0] || !ready) $fatal(1, "code %0d lost", target);
      $display("%0d %.9e", target, pin_current);
    end
  endtask

  // pin current every 5 ns from en to 20 us, through the ramp to code 31
  task automatic spectrum;
    code = 5'd31;
    #(3.0 * Period) rst_n = 1'b1;
    #(2.0 * Period) en = 1'b1;
    $display("time_s current_a");
    for (int sample = 0; sample < 4000; sample++) begin
      $display("%.9e %.9e", 5.0e-9 * sample, pin_current);
      #5.0;
    end
  endtask

  // rst_n and en start unknown and fall together, so that the clear reaches the flip-flops
  // on the sequencer's gated clock, which see no edge before en
  initial begin
    #1.0;
    rst_n = 1'b0;
    en = 1'b0;
    case (Record)
      "fs":        full_scale;
      "linearity": linearity;
      "spectrum":  spectrum;
      default:     $fatal(1, "unknown record %s", Record);
    endcase
    $finish;
  end

endmodule
