`timescale 1ns / 1ps

module penrill_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       high_range,
    input  logic [4:0] code,
    output logic [4:0] on,
    output logic       cas_en,
    output logic       low_range,
    output logic       settle,
    output logic       idle,
    output logic       ready
);

  localparam logic [3:0] SettleCycles = 4'd10;
  localparam logic [3:0] RangeCycles  = 4'd8;

  // en low stops the sink without a clock, so it clears the ramp together with reset
  logic clear_n;
  assign clear_n = rst_n & en;

  // enable synchroniser and start delay
  logic       enable_stage;
  logic       enable_seen;
  logic [1:0] start;
  logic       running;

  // idle falls with enable_seen, so the units are back on the dump two cycles before the first step
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      enable_stage <= 1'b0;
      enable_seen  <= 1'b0;
      start        <= 2'b00;
      idle         <= 1'b1;
    end else begin
      enable_stage <= 1'b1;
      enable_seen  <= enable_stage;
      start        <= {start[0], enable_seen};
      idle         <= ~enable_stage;
    end
  end

  // the code stays at 0 for two cycles after en is seen, so a range edge up to
  // one cycle after en still reaches the range register before the first step
  assign running = start[1];

  // range and code synchronisers
  logic       range_stage;
  logic       range_seen;
  logic [4:0] code_stage;
  logic [4:0] code_seen;
  logic [4:0] code_previous;
  logic [4:0] target;
  logic [4:0] target_next;
  logic       code_settled;

  assign code_settled = code_seen == code_previous;

  always_comb begin
    target_next = target;
    if (code_settled) target_next = code_seen;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_stage   <= 1'b0;
      range_seen    <= 1'b0;
      code_stage    <= 5'd0;
      code_seen     <= 5'd0;
      code_previous <= 5'd0;
      target        <= 5'd0;
    end else begin
      range_stage   <= high_range;
      range_seen    <= range_stage;
      code_stage    <= code;
      code_seen     <= code_stage;
      code_previous <= code_seen;
      target        <= target_next;
    end
  end

  // a target taken since en was seen
  logic taken;
  logic taken_next;

  assign taken_next = taken | (enable_seen & code_settled);

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) taken <= 1'b0;
    else taken <= taken_next;
  end

  // ramp
  // A range change while enabled ramps the code to 0, where the range register follows,
  // and the code then waits at 0 until the diode gate has moved to the new range.
  logic       pace;
  logic [3:0] range_hold;
  logic       range_differs;
  logic [4:0] goal;
  logic       step;
  logic [4:0] on_next;

  assign range_differs = low_range == range_seen;
  assign goal          = range_differs || range_hold != 4'd0 ? 5'd0 : target_next;
  assign step          = running && !pace && code_settled && on != goal;

  always_comb begin
    on_next = on;
    if (step) begin
      if (goal > on) on_next = on + 5'd1;
      else on_next = on - 5'd1;
    end
  end

  // range register
  // loading it on the edge that steps out of code 0 would switch the range under the first unit
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_range  <= 1'b1;
      range_hold <= 4'd0;
    end else if (on == 5'd0 && on_next == 5'd0 && range_differs) begin
      low_range  <= ~range_seen;
      range_hold <= RangeCycles;
    end else if (range_hold != 4'd0) begin
      range_hold <= range_hold - 4'd1;
    end
  end

  // settle window
  logic [3:0] settle_count;
  logic       busy;
  logic       settle_next;
  logic       idle_next;

  // A step counts as busy on its own edge: a one-LSB change taken where the pace allows a step
  // at once would otherwise move the code with the switch open.
  assign busy        = step || (on_next == 5'd0) || (on_next != target_next) || range_differs || (range_hold != 4'd0);
  assign settle_next = busy || (settle_count != 4'd0);
  assign idle_next   = (target_next == 5'd0) && (on_next == 5'd0) && !range_differs && (range_hold == 4'd0);

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      on           <= 5'd0;
      pace         <= 1'b0;
      cas_en       <= 1'b0;
      settle_count <= 4'd0;
      settle       <= 1'b1;
      ready        <= 1'b0;
    end else begin
      on     <= on_next;
      pace   <= running & ~pace;
      cas_en <= on_next != 5'd0;
      if (busy) settle_count <= SettleCycles;
      else if (settle_count != 4'd0) settle_count <= settle_count - 4'd1;
      settle <= settle_next;
      ready  <= enable_seen & taken_next & (idle_next | ~settle_next);
    end
  end

endmodule
