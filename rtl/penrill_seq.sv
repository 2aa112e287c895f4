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
  localparam logic [5:0] HoldCycles   = 6'd60;

  // en low stops the sink without a clock, so it clears the ramp together with reset
  logic clear_n;
  assign clear_n = rst_n & en;

  // enable synchroniser, the only flip-flops on the free-running clock
  logic enable_stage;
  logic enable_seen;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      enable_stage <= 1'b0;
      enable_seen  <= 1'b0;
    end else begin
      enable_stage <= 1'b1;
      enable_seen  <= enable_stage;
    end
  end

  // clock gate
  // The enable is taken on the falling edge, so it only moves while clk is low and the AND
  // passes whole pulses. It is cleared by reset alone: en falling closes the gate at the next
  // falling edge and never cuts a pulse short.
  logic gate_open;
  logic gated_clk;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) gate_open <= 1'b0;
    else gate_open <= enable_stage;
  end

  assign gated_clk = clk & gate_open;

  // start delay and samples taken since the gate opened
  // The first gated edge is the wake. The range and code synchronisers still hold what they
  // saw before the disable, so nothing is read from them until they have been refilled.
  // idle falls with enable_seen, so the units are back on the dump three cycles or more before the first step.
  logic [1:0] start;
  logic       running;
  logic [2:0] fresh;
  logic       wake;

  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) begin
      start <= 2'b00;
      fresh <= 3'b000;
      idle  <= 1'b1;
    end else begin
      start <= {start[0], enable_seen};
      fresh <= {fresh[1:0], 1'b1};
      idle  <= ~enable_stage;
    end
  end

  // the code stays at 0 for two cycles after en is seen, so a range edge up to
  // one cycle after en still reaches the range register before the first step
  assign running = start[1];
  assign wake    = idle & enable_stage;

  // range and code synchronisers
  logic       range_stage;
  logic       range_seen;
  logic       range_known;
  logic [4:0] code_stage;
  logic [4:0] code_seen;
  logic [4:0] code_previous;
  logic [4:0] target;
  logic [4:0] target_next;
  logic       code_settled;
  logic       code_new;
  logic       settled;

  // A new code seen while settled first drops settled and is taken on the next edge, so that
  // target never changes on an edge where settled is high. ready compares the pins with target.
  assign range_known  = fresh[1];
  assign code_settled = fresh[2] && code_seen == code_previous;
  assign code_new     = code_settled && code_seen != target;
  assign target_next  = code_settled && !settled ? code_seen : target;

  always_ff @(posedge gated_clk or negedge rst_n) begin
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

  // a target taken since the gate opened
  logic taken;
  logic taken_next;

  assign taken_next = taken | code_settled;

  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) taken <= 1'b0;
    else taken <= taken_next;
  end

  // ramp
  // A range change while enabled ramps the code to 0, where the range register follows,
  // and the code then waits at 0 until the diode gate has moved to the new range.
  // A range not yet sampled since the gate opened holds the code at 0 as a change does, and the
  // range register only follows once settled is low, for the same reason as target.
  logic       pace;
  logic [3:0] range_hold;
  logic       range_differs;
  logic       range_pending;
  logic [4:0] goal;
  logic       step;
  logic [4:0] on_next;
  logic       flip;

  assign range_pending = !range_known || low_range == range_seen;
  assign range_differs = range_known && low_range == range_seen && !settled;
  assign goal          = range_pending || range_hold != 4'd0 ? 5'd0 : target_next;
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
  assign flip = on == 5'd0 && on_next == 5'd0 && range_differs;

  always_ff @(posedge gated_clk or negedge rst_n) begin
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

  // filter hold
  // A range flip moves the diode gate by 174 mV, and a wake releases the units' charge into it.
  // With the switch closed (0.55 us at the slowest corner) the gate needs about 4 us to come
  // within 0.1 % of the current, so the switch stays closed for 60 cycles after either while
  // the ramp goes on.
  logic [5:0] filter_hold;
  logic [5:0] filter_hold_next;

  always_comb begin
    filter_hold_next = filter_hold;
    if (wake || flip) filter_hold_next = HoldCycles;
    else if (filter_hold != 6'd0) filter_hold_next = filter_hold - 6'd1;
  end

  // settle window
  logic [3:0] settle_count;
  logic       busy;
  logic       settle_next;
  logic       rest_next;

  // A step counts as busy on its own edge: a one-LSB change taken where the pace allows a step
  // at once would otherwise move the code with the switch open.
  assign busy        = step || (on_next == 5'd0) || (on_next != target_next) || code_new || range_pending
                       || (range_hold != 4'd0);
  assign settle_next = busy || (settle_count != 4'd0) || (filter_hold_next != 6'd0);
  assign rest_next   = (target == 5'd0) && !code_new && (on_next == 5'd0) && !range_pending
                       && (range_hold == 4'd0) && (filter_hold_next == 6'd0);

  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n) begin
      on           <= 5'd0;
      pace         <= 1'b0;
      cas_en       <= 1'b0;
      settle_count <= 4'd0;
      filter_hold  <= 6'd0;
      settle       <= 1'b1;
      settled      <= 1'b0;
    end else begin
      on     <= on_next;
      pace   <= running & ~pace;
      cas_en <= on_next != 5'd0;
      if (busy) settle_count <= SettleCycles;
      else if (settle_count != 4'd0) settle_count <= settle_count - 4'd1;
      filter_hold <= filter_hold_next;
      settle      <= settle_next;
      settled     <= taken_next & (rest_next | ~settle_next);
    end
  end

  // ready
  // Any pin that differs from what is applied drops ready at once, since a change is only
  // applied on the clock and the clock may be stopped.
  assign ready = settled & (high_range != low_range) & (code == target);

endmodule
