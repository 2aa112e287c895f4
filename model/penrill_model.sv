`timescale 1ns / 1ps

module penrill_model #(
  // bit-group currents at the array drains, from the array block at the corner (A)
  parameter real GroupHigh0 = 256e-6,
  parameter real GroupHigh1 = 512e-6,
  parameter real GroupHigh2 = 1024e-6,
  parameter real GroupHigh3 = 2048e-6,
  parameter real GroupHigh4 = 4096e-6,
  parameter real GroupLow0  = 64e-6,
  parameter real GroupLow1  = 128e-6,
  parameter real GroupLow2  = 256e-6,
  parameter real GroupLow3  = 512e-6,
  parameter real GroupLow4  = 1024e-6,

  // pin at full scale (ohm)
  parameter real OutputResistanceHigh = 300e3,
  parameter real OutputResistanceLow  = 1.2e6,

  // array gate poles with the settle switch closed and open (Hz)
  parameter real PoleClosed = 1.0e6,
  parameter real PoleOpen   = 3.5e3,

  // relative change of the unit current once leakage flows through the open filter resistor
  parameter real LeakageOffsetHigh = 0.0,
  parameter real LeakageOffsetLow  = 0.0,

  parameter real Step = 5.0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       high_range,
  input  logic [4:0] code,
  input  real        pin_voltage,
  output real        pin_current,
  output logic       ready
);

  localparam real Pi = 3.141592653589793;
  localparam real PinNominal = 2.0;
  localparam real LsbHigh = (GroupHigh0 + GroupHigh1 + GroupHigh2 + GroupHigh3 + GroupHigh4) / 31.0;
  localparam real LsbLow  = (GroupLow0 + GroupLow1 + GroupLow2 + GroupLow3 + GroupLow4) / 31.0;
  localparam real TauClosed = 1.0e9 / (2.0 * Pi * PoleClosed);
  localparam real TauOpen   = 1.0e9 / (2.0 * Pi * PoleOpen);

  // sequencer
  logic [4:0] on;
  logic       cas_en;
  logic       low_range;
  logic       settle;
  logic       idle;

  penrill_seq sequencer (
    .clk       (clk),
    .rst_n     (rst_n),
    .en        (en),
    .high_range(high_range),
    .code      (code),
    .on        (on),
    .cas_en    (cas_en),
    .low_range (low_range),
    .settle    (settle),
    .idle      (idle),
    .ready     (ready)
  );

  // array gate
  // The gate is kept as the unit current it sets. It moves to the LSB of the selected range,
  // offset by the leakage drop once the switch opens, with the pole of the filter's state.
  real unit_current = LsbLow;
  real unit_target;
  real tau;

  always #(Step) begin
    if (low_range) unit_target = LsbLow * (settle ? 1.0 : 1.0 + LeakageOffsetLow);
    else unit_target = LsbHigh * (settle ? 1.0 : 1.0 + LeakageOffsetHigh);
    tau          = settle ? TauClosed : TauOpen;
    unit_current = unit_target + (unit_current - unit_target) * $exp(-Step / tau);
  end

  // units steered to the output, in LSB of the selected range
  real weight_high;
  real weight_low;
  real weight;

  assign weight_high = (on[0] * GroupHigh0 + on[1] * GroupHigh1 + on[2] * GroupHigh2
                        + on[3] * GroupHigh3 + on[4] * GroupHigh4) / LsbHigh;
  assign weight_low  = (on[0] * GroupLow0 + on[1] * GroupLow1 + on[2] * GroupLow2
                        + on[3] * GroupLow3 + on[4] * GroupLow4) / LsbLow;
  assign weight      = low_range ? weight_low : weight_high;

  // pin
  // The output conductance is measured at full scale and taken in proportion to the steered units.
  // While idle both switches of every unit are off, so nothing reaches the pin.
  real output_resistance;

  assign output_resistance = low_range ? OutputResistanceLow : OutputResistanceHigh;
  assign pin_current = cas_en && !idle ? weight * unit_current
                                + (pin_voltage - PinNominal) * (weight / 31.0) / output_resistance
                              : 0.0;

endmodule
