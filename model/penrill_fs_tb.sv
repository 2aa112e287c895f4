`timescale 1ns / 1ps

// high-range full scale of the model with the pin at 2.0 V, once the open filter has settled
module penrill_fs_tb;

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
  parameter real LeakageOffset = 0.0;

  localparam real Period = 100.0;
  localparam real Pi = 3.141592653589793;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       high_range = 1'b1;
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
    .PoleClosed(PoleClosed), .PoleOpen(PoleOpen), .LeakageOffset(LeakageOffset)
  ) sink (
    .clk(clk), .rst_n(rst_n), .en(en), .high_range(high_range), .code(code),
    .pin_voltage(pin_voltage), .pin_current(pin_current), .ready(ready)
  );

  always #(Period / 2.0) clk = ~clk;

  // 20 time constants of the open filter leave its tail under 1e-8 of the offset
  initial begin
    #(3.0 * Period) rst_n = 1'b1;
    #(2.0 * Period) en = 1'b1;
    wait (ready);
    #(20.0 * 1.0e9 / (2.0 * Pi * PoleOpen));
    if (!ready) $fatal(1, "ready fell while the code stayed at 31");
    $display("fs_model_ma = %.6f", 1.0e3 * pin_current);
    $finish;
  end

endmodule
