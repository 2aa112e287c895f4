`timescale 1ns / 1ps

module penrill_seq_tb;

  localparam real Period  = 100.0;
  localparam real LsbHigh = 256e-6;
  localparam real LsbLow  = 64e-6;

  // en to ready takes about 76 cycles: synchroniser and start, 31 steps of two, 10 settle cycles
  localparam int RampCycles = 80;
  localparam int HoldCycles = 60;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b1;
  // en starts unknown, so that its fall with reset clears the flip-flops on the gated clock
  logic       en;
  logic       high_range = 1'b0;
  logic [4:0] code = 5'd0;
  real        pin_voltage = 2.0;
  real        pin_current;
  logic       ready;

  penrill_model sink (
    .clk(clk), .rst_n(rst_n), .en(en), .high_range(high_range), .code(code),
    .pin_voltage(pin_voltage), .pin_current(pin_current), .ready(ready)
  );

  wire [4:0] on        = sink.on;
  wire       cas_en    = sink.cas_en;
  wire       low_range = sink.low_range;
  wire       settle    = sink.settle;
  wire       idle      = sink.idle;

  // the clock stops low
  always begin
    #(Period / 2.0);
    clk = clock_on ? ~clk : 1'b0;
  end

  // failure count per case
  string case_names[$];
  int    case_failures[$];
  int    case_index = -1;

  task automatic start_case(input string name);
    case_names.push_back(name);
    case_failures.push_back(0);
    case_index = case_names.size() - 1;
  endtask

  function automatic void fail(input string what);
    case_failures[case_index]++;
    $display("%s: %s at %t", case_names[case_index], what, $realtime);
  endfunction

  function automatic real lsb(input logic low);
    return low ? LsbLow : LsbHigh;
  endfunction

  function automatic real distance(input real amperes, input int target);
    real difference = amperes - target * lsb(low_range);
    return (difference < 0.0 ? -difference : difference) / lsb(low_range);
  endfunction

  // flips of the range register and wakes, each starting the filter hold
  int         flip_edge = -1000;
  int         wake_edge = -1000;
  bit         target_sampled = 1'b0;
  realtime    pin_time = -1.0;

  function automatic int hold_edge();
    return flip_edge > wake_edge ? flip_edge : wake_edge;
  endfunction

  // pin samples at each rising edge, [0] the latest
  int         edges = 0;
  int         edges_out_of_reset = 0;
  realtime    edge_time = 0.0;
  logic [4:0] code_history[8];
  logic       range_history[8];

  always @(posedge clk) begin
    edges++;
    edges_out_of_reset = rst_n ? edges_out_of_reset + 1 : 0;
    edge_time = $realtime;
    for (int i = 7; i > 0; i--) begin
      code_history[i]  = code_history[i - 1];
      range_history[i] = range_history[i - 1];
    end
    code_history[0]  = code;
    range_history[0] = high_range;

    // the sequencer reads a code seen at two edges at or after the wake
    if (edges - wake_edge >= 3 && code_history[2] == code_history[3]) target_sampled = 1'b1;
  end

  // case watches, set by the cases
  bit         checking = 1'b0;
  bit         frozen = 1'b0;
  real        frozen_current;
  bit         ready_barred = 1'b0;
  bit         range_watch = 1'b0;
  logic       range_expected;
  bit         target_watch = 1'b0;
  int         target_watched;
  int         target_from_edge;
  real        target_distance;
  int         step_edge = -100;
  realtime    step_time = -1.0;
  logic [4:0] on_last = 5'd0;

  task automatic freeze();
    frozen = 1'b1;
    frozen_current = pin_current;
  endtask

  // the clock may be stopped, so the current is read here as well as at the edges
  task automatic thaw();
    if (pin_current > frozen_current * (1.0 + 1e-6) + 1e-12 || pin_current < frozen_current * (1.0 - 1e-6) - 1e-12)
      fail("pin current moved where it must hold");
    frozen = 1'b0;
  endtask

  // steps
  always @(on) begin
    if (checking) begin
      if ($isunknown(on)) fail("code unknown");
      else if (!(on == 5'd0 && (!en || !rst_n))) begin
        if (int'(on) - int'(on_last) != 1 && int'(on_last) - int'(on) != 1)
          fail($sformatf("code moved from %0d to %0d", on_last, on));
        if ($realtime != edge_time) fail("code moved without a clock edge");
        if (edges - step_edge < 2) fail($sformatf("steps %0d cycle apart", edges - step_edge));
        if (range_watch && low_range !== range_expected)
          fail($sformatf("step to %0d in the other range", on));
        if (!target_sampled) fail($sformatf("step to %0d before a code was sampled after the wake", on));
        step_edge = edges;
        step_time = $realtime;
      end
      if (frozen) fail("code moved where it must hold");
    end
    on_last = on;
  end

  // the range register moves only at code 0
  always @(low_range) begin
    if (checking) begin
      realtime changed;
      changed = $realtime;
      #0.01;
      if (step_time == changed) fail("range register changed together with a step");
      if (on !== 5'd0 || on_last !== 5'd0) fail("range register changed away from code 0");
      if (cas_en !== 1'b0) fail("range register changed with the cascode on");
      if (settle !== 1'b1) fail("range register changed with the settle switch open");
      if (frozen) fail("range register changed where it must hold");

      // a flip reads the range sampled two edges before it, and never one from before the wake
      if (rst_n) begin
        if (changed != edge_time) fail("range register changed without a clock edge");
        if (edges - wake_edge < 2) fail("range register changed on a range sampled before the wake");
        if (low_range !== !range_history[2]) fail("range register changed against the pin");
        flip_edge = edges;
      end
    end
  end

  always @(negedge idle) begin
    wake_edge = edges;
    target_sampled = 1'b0;
    if (checking && $realtime != edge_time) fail("idle fell without a clock edge");
  end

  always @(cas_en, settle) begin
    if (checking && frozen) fail("outputs moved where they must hold");
  end

  always @(code, high_range) pin_time = $realtime;

  // ready moves between edges only with the pins, and only while it follows what is applied
  always @(posedge ready) begin
    if (checking) begin
      if (ready_barred) fail("ready high where it must stay low");
      if (edges - hold_edge() < HoldCycles)
        fail($sformatf("ready %0d cycles after a range flip or wake", edges - hold_edge()));
      if ($realtime != edge_time && $realtime != pin_time) fail("ready rose away from a clock edge and a pin change");
      #0.01;
      if (!ready) fail("ready pulsed high");
    end
  end

  always @(ready, code, high_range, on, low_range) begin
    if (checking) begin
      #0.01;
      if (ready === 1'b1 && (code !== on || high_range !== !low_range))
        fail($sformatf("ready with the pins at code %0d, high_range %0d against code %0d applied", code, high_range, on));
    end
  end

  // ready is settled anded with the pins compared against target and the range register, so a
  // pulse on ready can only be avoided if those two never move on an edge where settled is high
  // before or after it, which zero-delay simulation of the AND alone would not show
  always @(posedge clk) begin
    logic       settled_before;
    logic [4:0] target_before;
    logic       range_before;
    settled_before = sink.sequencer.settled;
    target_before = sink.sequencer.target;
    range_before = low_range;
    #0.5;
    if (checking && rst_n && (settled_before || sink.sequencer.settled)
        && (sink.sequencer.target !== target_before || low_range !== range_before))
      fail("target or range register moved on an edge with settled high");
  end

  // en low or reset clears the sink at once
  always @(negedge en, negedge rst_n) begin
    if (checking) begin
      #0.01;
      if (on !== 5'd0 || cas_en !== 1'b0 || pin_current != 0.0)
        fail("sink still on just after en fell or reset");
      if (settle !== 1'b1) fail("settle switch open just after en fell or reset");
      if (ready !== 1'b0) fail("ready high just after en fell or reset");
      if (!rst_n && low_range !== 1'b1) fail("reset left the high range selected");
    end
  end

  // rules at every edge
  // ready and settle are taken as the edge comes, ahead of the flip-flops' updates, since ready
  // may also have moved with the pins between edges
  logic ready_before = 1'b0;
  logic settle_before = 1'b1;

  always @(posedge clk) begin
    ready_before = ready;
    settle_before = settle;
    #1;
    if (checking) begin
      // icarus gives $isunknown of a concatenation wrongly, so the reduction is used
      if ((^{on, cas_en, low_range, settle, ready}) === 1'bx) fail("output unknown");
      if (cas_en !== (on != 5'd0 && en && rst_n)) fail("cascode enable against the code");
      if (!cas_en && pin_current != 0.0) fail("pin current with the cascode off");
      if (cas_en && distance(pin_current, on) > 0.02 * on)
        fail($sformatf("pin current %.3f uA at code %0d", 1e6 * pin_current, on));
      if (on == 5'd0 && !settle) fail("settle switch open at code 0");
      if (step_edge == edges && !settle) fail($sformatf("step to %0d with the settle switch open", on));
      if (ready && settle && on != 5'd0) fail("ready with the settle switch closed");
      if (ready && !(en && rst_n)) fail("ready while disabled");
      if (settle_before && !settle && edges - step_edge < 10)
        fail($sformatf("settle switch opened %0d cycles after a step", edges - step_edge));
      if (!ready_before && ready && on != 5'd0 && !(settle_before && !settle))
        fail("ready rose without the settle switch opening");
      if ((!settle || ready) && edges - hold_edge() < HoldCycles)
        fail($sformatf("settle switch open or ready %0d cycles after a range flip or wake", edges - hold_edge()));
      if (frozen && (pin_current > frozen_current * (1.0 + 1e-6) + 1e-12
                     || pin_current < frozen_current * (1.0 - 1e-6) - 1e-12))
        fail("pin current moved where it must hold");
      if (edges_out_of_reset > 4) begin
        if (ready && code_history[2] == code_history[3] && on != code_history[2])
          fail($sformatf("ready at code %0d against a target of %0d", on, code_history[2]));
        if (ready && low_range != !range_history[2]) fail("ready in the other range");
      end
      if (!en || !rst_n) begin
        if (on != 5'd0 || cas_en || !settle || ready) fail("sink active while disabled");
      end
      if (target_watch && edges >= target_from_edge - 1) begin
        real now;
        now = distance(pin_current, target_watched);
        if (edges >= target_from_edge && now > target_distance + 0.02)
          fail($sformatf("pin current moved away from code %0d", target_watched));
        target_distance = now;
      end
    end
  end

  // stimulus helpers
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // a time unrelated to the clock: offset ns after the next rising edge
  task automatic after_edge(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic wait_ready(input int limit);
    int count = 0;
    #1;
    while (!ready && count < limit) begin
      @(posedge clk);
      #1;
      count++;
    end
    if (!ready) fail($sformatf("no ready within %0d cycles", limit));
  endtask

  // polled just after each edge, with a limit so that a stuck sequencer fails the case
  task automatic wait_code(input int target, input int limit);
    int count = 0;
    #0.5;
    while (on != target && count < limit) begin
      @(posedge clk);
      #0.5;
      count++;
    end
    if (on != target) fail($sformatf("code %0d not reached within %0d cycles", target, limit));
  endtask

  task automatic expect_level(input int target, input logic low);
    if (on != target) fail($sformatf("code %0d where %0d was set", on, target));
    if (low_range !== low) fail("settled in the other range");
    if (distance(pin_current, target) > 0.01 * target + 0.001)
      fail($sformatf("pin current %.3f uA for code %0d", 1e6 * pin_current, target));
  endtask

  // disabled with the given pins, which the gated sequencer only reads after en
  task automatic park(input logic high, input logic [4:0] target);
    after_edge(20.0);
    en = 1'b0;
    high_range = high;
    code = target;
    cycles(20);
  endtask

  task automatic enable_to(input logic [4:0] target);
    after_edge(35.0);
    code = target;
    en = 1'b1;
    wait_ready(RampCycles);
  endtask

  // en falls at phases across the ramp up, between edges and at every position in the cycle
  task automatic enable_disable_up();
    for (int k = 0; k < 26; k++) begin
      park(1'b1, 5'd31);
      after_edge(23.0);
      en = 1'b1;
      #(150.0 + 317.0 * k);
      en = 1'b0;
      cycles(4);
    end
    enable_to(5'd31);
    expect_level(31, 1'b0);
  endtask

  // and across the ramp down
  task automatic enable_disable_down();
    for (int k = 0; k < 8; k++) begin
      park(1'b1, 5'd31);
      enable_to(5'd31);
      after_edge(61.0);
      code = 5'd0;
      #(400.0 + 743.0 * k);
      en = 1'b0;
      cycles(4);
    end
  endtask

  // en low, range change and en high, all between two edges
  task automatic quick_disable();
    for (int k = 0; k < 2; k++) begin
      logic high = k == 0;
      park(high, 5'd31);
      enable_to(5'd31);
      after_edge(20.0);
      en = 1'b0;
      #15.0 high_range = !high;
      #15.0 en = 1'b1;
      range_expected = high;
      range_watch = 1'b1;
      ready_barred = 1'b1;
      cycles(RampCycles - 3);
      ready_barred = 1'b0;
      wait_ready(20);
      expect_level(31, high);
      range_watch = 1'b0;
    end

    // a pulse on en shorter than a cycle restarts the ramp
    after_edge(40.0);
    en = 1'b0;
    #20.0 en = 1'b1;
    wait_ready(RampCycles);
    expect_level(31, 1'b0);
  endtask

  // en and high_range together, and the range a cycle or two either side
  task automatic both_pins();
    for (int offset = -2; offset <= 2; offset++) begin
      for (int k = 0; k < 2; k++) begin
        logic high = k == 0;
        park(!high, 5'd31);
        after_edge(40.0);
        if (offset < 0) high_range = high;
        if (offset > 0) en = 1'b1;
        if (offset != 0) begin
          cycles(offset < 0 ? -offset : offset);
          #40.0;
        end
        en = 1'b1;
        high_range = high;
        range_expected = !high;
        range_watch = 1'b1;
        wait_ready(RampCycles + 12);
        expect_level(31, !high);
        range_watch = 1'b0;
      end
    end
    for (int k = 0; k < 2; k++) begin
      logic high = k == 0;
      park(!high, 5'd31);
      @(posedge clk);
      en <= 1'b1;
      high_range <= high;
      range_expected = !high;
      range_watch = 1'b1;
      wait_ready(RampCycles + 12);
      expect_level(31, !high);
      range_watch = 1'b0;
    end
  endtask

  // settle at code 0 and with the clock stopped
  task automatic settle_clock_stop();
    park(1'b1, 5'd0);
    after_edge(30.0);
    en = 1'b1;
    repeat (HoldCycles + 10) begin
      @(posedge clk);
      #1;
      if (!settle) fail("settle switch open at code 0");
    end
    if (!ready) fail("no ready at code 0");

    park(1'b1, 5'd0);
    after_edge(70.0);
    clock_on = 1'b0;
    #200.0;
    frozen = 1'b1;
    #300.0 code = 5'd17;
    #300.0 high_range = 1'b0;
    #700.0 high_range = 1'b1;
    #300.0 en = 1'b1;
    #500.0;
    frozen = 1'b0;
    clock_on = 1'b1;
    wait_ready(RampCycles);
    expect_level(17, 1'b0);

    after_edge(70.0);
    clock_on = 1'b0;
    #200.0;
    frozen = 1'b1;
    begin
      real held = pin_current;
      #3000.0;
      if (pin_current > held * (1.0 + 1e-6) || pin_current < held * (1.0 - 1e-6))
        fail("pin current moved with the clock stopped");
    end
    frozen = 1'b0;
    en = 1'b0;
    #1000.0;
    if (on != 5'd0 || cas_en || !settle || ready || pin_current != 0.0)
      fail("en low with the clock stopped left the sink on");
    clock_on = 1'b1;
    cycles(6);
    enable_to(5'd17);
    expect_level(17, 1'b0);
  endtask

  // ready only after the settle switch opens and once a target is taken since en
  // With a target of 0, ready rises as the wake's hold runs out, 62 edges after en is set.
  task automatic ready_rules();
    park(1'b1, 5'd0);
    after_edge(45.0);
    en = 1'b1;
    begin
      int seen = edges;
      wait_ready(HoldCycles + 10);
      if (edges - seen < HoldCycles + 2) fail("ready with a target of 0 before the hold ran out");
      if (edges - seen > HoldCycles + 2) fail("ready late with a target of 0");
    end

    for (int k = 0; k < 3; k++) begin
      park(1'b1, k == 1 ? 5'd25 : 5'd0);
      after_edge(55.0);
      if (k == 2) begin
        code = 5'd25;
        after_edge(55.0);
      end
      code = 5'd25;
      en = 1'b1;
      ready_barred = 1'b1;
      wait_code(25, RampCycles);
      cycles(9);
      ready_barred = 1'b0;
      wait_ready(2);
      expect_level(25, 1'b0);
    end

    park(1'b1, 5'd31);
    after_edge(55.0);
    code = 5'd0;
    en = 1'b1;
    begin
      int seen = edges;
      wait_ready(HoldCycles + 10);
      if (edges - seen < HoldCycles + 2) fail("ready before the target of 0 was taken");
    end

    // en high at reset release
    park(1'b1, 5'd25);
    after_edge(30.0);
    rst_n = 1'b0;
    en = 1'b1;
    cycles(3);
    #40.0;
    ready_barred = 1'b1;
    rst_n = 1'b1;
    wait_code(25, RampCycles + 12);
    cycles(9);
    ready_barred = 1'b0;
    wait_ready(2);
    expect_level(25, 1'b0);
  endtask

  // a code change never moves the current away once it is synchronised
  task automatic code_change();
    for (int k = 0; k < 10; k++) begin
      park(1'b1, 5'd31);
      after_edge(35.0);
      en = 1'b1;
      #(1000.0 + 237.0 * k);
      code = 5'd5;
      target_watched = 5;
      target_from_edge = edges + 3;
      target_watch = 1'b1;
      wait_ready(RampCycles);
      expect_level(5, 1'b0);
      target_watch = 1'b0;
    end
    for (int k = 0; k < 6; k++) begin
      park(1'b1, 5'd31);
      enable_to(5'd31);
      after_edge(12.0);
      code = 5'd0;
      #(800.0 + 1031.0 * k);
      code = 5'd20;
      target_watched = 20;
      target_from_edge = edges + 3;
      target_watch = 1'b1;
      wait_ready(RampCycles);
      expect_level(20, 1'b0);
      target_watch = 1'b0;
    end

    // a one-LSB change from a settled code is a ramp of one step, taken in either phase of the pace
    for (int k = 0; k < 4; k++) begin
      park(1'b1, 5'd12);
      enable_to(5'd12);
      cycles(k / 2);
      after_edge(40.0);
      code = k % 2 == 0 ? 5'd13 : 5'd11;
      wait_code(k % 2 == 0 ? 13 : 11, 10);
      wait_ready(RampCycles);
      expect_level(k % 2 == 0 ? 13 : 11, 1'b0);
    end

    // and a one-LSB change to 0, where ready rises as the code reaches 0, and back
    for (int k = 0; k < 2; k++) begin
      park(1'b1, 5'd1);
      enable_to(5'd1);
      cycles(k);
      after_edge(40.0);
      code = 5'd0;
      wait_code(0, 10);
      wait_ready(20);
      expect_level(0, 1'b0);
      cycles(k);
      after_edge(40.0);
      code = 5'd1;
      wait_code(1, 10);
      wait_ready(20);
      expect_level(1, 1'b0);
    end

    // a code held for one sample is never taken, and ready is low only while it is on the pins
    park(1'b1, 5'd12);
    enable_to(5'd12);
    after_edge(50.0);
    freeze();
    code = 5'd30;
    #1;
    if (ready) fail("ready high with a code on the pins that is not applied");
    after_edge(50.0);
    code = 5'd12;
    #1;
    if (!ready) fail("ready not back with the applied code on the pins");
    cycles(10);
    #1;
    thaw();
    if (!ready) fail("ready lost over a code held for one sample");
    expect_level(12, 1'b0);
  endtask

  // a range change while enabled ramps to 0, switches there and ramps back
  task automatic range_change();
    for (int k = 0; k < 2; k++) begin
      logic high = k == 0;
      park(high, 5'd31);
      enable_to(5'd31);
      after_edge(40.0);
      high_range = !high;
      cycles(3);
      #1;
      ready_barred = 1'b1;
      if (ready) fail("ready after the range change was seen");
      begin
        int count = 0;
        logic [4:0] previous = on;
        while (on != 5'd0 && count < RampCycles) begin
          @(posedge clk);
          #0.5;
          count++;
          if (on > previous) fail("code rose before the range switched");
          if (low_range !== !high && on != 5'd0) fail("range switched above code 0");
          previous = on;
        end
        if (on != 5'd0) fail("no ramp down after the range change");
      end
      begin
        int count = 0;
        int switched;
        while (low_range !== high && count < 4) begin
          @(posedge clk);
          #0.5;
          count++;
        end
        if (low_range !== high) fail("range never switched at code 0");
        switched = edges;
        if (!settle) fail("range switched with the settle switch open");
        range_expected = high;
        range_watch = 1'b1;
        count = 0;
        while (on == 5'd0 && count < 20) begin
          @(posedge clk);
          #0.5;
          count++;
        end
        if (edges - switched < 8) fail($sformatf("ramp back %0d cycles after the switch", edges - switched));
      end
      wait_code(31, RampCycles + 12);
      cycles(9);
      ready_barred = 1'b0;
      wait_ready(2);
      expect_level(31, high);
      range_watch = 1'b0;
    end

    // a range change withdrawn before code 0 leaves the range alone
    park(1'b1, 5'd31);
    enable_to(5'd31);
    after_edge(40.0);
    high_range = 1'b0;
    cycles(6);
    #40.0 high_range = 1'b1;
    range_expected = 1'b0;
    range_watch = 1'b1;
    cycles(4);
    wait_ready(RampCycles);
    expect_level(31, 1'b0);
    range_watch = 1'b0;

    // with a target of 0, ready drops while the range switches and the gate follows under the hold
    for (int k = 0; k < 2; k++) begin
      logic high = k == 0;
      park(high, 5'd0);
      enable_to(5'd0);
      after_edge(40.0);
      high_range = !high;
      cycles(3);
      #1;
      if (ready) fail("ready after the range change was seen at code 0");
      begin
        int count = 0;
        int switched;
        while (low_range !== high && count < 4) begin
          @(posedge clk);
          #0.5;
          count++;
        end
        if (low_range !== high) fail("range never switched at code 0");
        switched = edges;
        wait_ready(HoldCycles + 10);
        if (edges - switched < HoldCycles) fail($sformatf("ready %0d cycles after the range switched", edges - switched));
      end
      expect_level(0, high);
    end
  endtask

  // reset in mid-ramp clears at once and restarts in the pin's range
  task automatic reset_mid_ramp();
    for (int k = 0; k < 5; k++) begin
      park(1'b1, 5'd31);
      after_edge(35.0);
      en = 1'b1;
      #(1300.0 + 1123.0 * k);
      rst_n = 1'b0;
      cycles(3);
      #(10.0 + 20.0 * k);
      range_expected = 1'b0;
      range_watch = 1'b1;
      ready_barred = 1'b1;
      rst_n = 1'b1;
      wait_code(31, RampCycles + 12);
      cycles(9);
      ready_barred = 1'b0;
      wait_ready(2);
      expect_level(31, 1'b0);
      range_watch = 1'b0;
    end

    after_edge(45.0);
    rst_n = 1'b0;
    #30.0 rst_n = 1'b1;
    wait_ready(RampCycles + 12);
    expect_level(31, 1'b0);
  endtask

  // polled just after each edge until the range register holds the given range
  task automatic wait_range(input logic low, input int limit);
    int count = 0;
    #0.5;
    while (low_range !== low && count < limit) begin
      @(posedge clk);
      #0.5;
      count++;
    end
    if (low_range !== low) fail($sformatf("range not switched within %0d cycles", limit));
  endtask

  // settle closed and ready low for the hold from the given edge, then ready as it runs out
  task automatic expect_hold(input string what, input int from);
    int count = 0;
    #1;
    while (!ready && count < RampCycles + 20) begin
      if (edges - from < HoldCycles && (!settle || ready))
        fail($sformatf("settle switch open %0d cycles after the %s", edges - from, what));
      @(posedge clk);
      #1;
      count++;
    end
    if (!ready) fail($sformatf("no ready after the %s", what));
    else if (edges - from < HoldCycles) fail($sformatf("ready %0d cycles after the %s", edges - from, what));
    else if (edges - from > HoldCycles + 1)
      fail($sformatf("ready %0d cycles after the %s, not as the hold ran out", edges - from, what));
  endtask

  // range flips and wakes at a target of 1
  task automatic filter_hold();
    for (int k = 0; k < 2; k++) begin
      logic high = k == 0;
      park(!high, 5'd1);
      enable_to(5'd1);
      expect_level(1, high);
      after_edge(40.0);
      high_range = high;
      wait_range(!high, 20);
      expect_hold(high ? "range raise" : "range lowering", flip_edge);
      expect_level(1, !high);
    end

    // wake in the applied range
    park(1'b0, 5'd1);
    after_edge(35.0);
    en = 1'b1;
    @(negedge idle) #0.5;
    expect_hold("wake", wake_edge);
    if (flip_edge > wake_edge) fail("range flipped on a wake in the applied range");
    expect_level(1, 1'b1);

    // wake with the range raised while disabled, flipped two edges after the wake
    park(1'b1, 5'd1);
    after_edge(35.0);
    en = 1'b1;
    @(negedge idle) #0.5;
    wait_range(1'b0, 4);
    if (flip_edge != wake_edge + 2) fail($sformatf("range flipped %0d edges after the wake", flip_edge - wake_edge));
    expect_hold("wake with a range change", flip_edge);
    expect_level(1, 1'b0);

    // en raised with high_range high just after reset release, which selects the low range
    park(1'b1, 5'd1);
    after_edge(30.0);
    rst_n = 1'b0;
    cycles(3);
    #40.0 rst_n = 1'b1;
    #20.0 en = 1'b1;
    wait_range(1'b0, 6);
    expect_hold("range raise after reset", flip_edge);
    expect_level(1, 1'b0);
  endtask

  // a pin changed with the clock stopped after ready, code first and then range
  task automatic stopped_clock_change();
    for (int k = 0; k < 2; k++) begin
      int seen;
      park(1'b1, 5'd12);
      enable_to(5'd12);
      after_edge(70.0);
      clock_on = 1'b0;
      #200.0;
      seen = edges;
      freeze();
      if (k == 0) code = 5'd20;
      else high_range = 1'b0;
      #2.0;
      if (ready) fail("ready high 2 ns after the pin changed with the clock stopped");
      #2000.0;

      // back to what is applied, and away again
      if (k == 0) code = 5'd12;
      else high_range = 1'b1;
      #2.0;
      if (!ready) fail("ready not back with the applied value on the pin");
      #500.0;
      if (k == 0) code = 5'd20;
      else high_range = 1'b0;
      #2.0;
      if (ready) fail("ready high 2 ns after the pin changed again");
      #2000.0;
      if (edges != seen) fail("a clock edge while the clock was stopped");
      thaw();

      clock_on = 1'b1;
      if (k == 0) begin
        wait_code(20, RampCycles);
        wait_ready(20);
        expect_level(20, 1'b0);
      end else begin
        wait_range(1'b1, RampCycles);
        expect_hold("range lowering", flip_edge);
        expect_level(12, 1'b1);
      end
    end
  endtask

  // samples from before the disable are never read after the wake
  task automatic stale_samples();
    // the code changed while disabled and again between the wake and the next edge
    park(1'b1, 5'd5);
    enable_to(5'd5);
    park(1'b1, 5'd0);
    after_edge(35.0);
    en = 1'b1;
    @(negedge idle) #0.5;
    #40.0 code = 5'd2;
    wait_ready(RampCycles);
    expect_level(2, 1'b0);

    // a range change cut short by en, withdrawn while disabled
    park(1'b1, 5'd31);
    enable_to(5'd31);
    after_edge(40.0);
    high_range = 1'b0;
    cycles(10);
    park(1'b1, 5'd31);
    after_edge(35.0);
    en = 1'b1;
    wait_ready(RampCycles);
    if (flip_edge > wake_edge) fail("range flipped after a change withdrawn while disabled");
    expect_level(31, 1'b0);
  endtask

  task automatic summary();
    int total = 0;
    foreach (case_names[i]) begin
      $display("%-20s %0d", case_names[i], case_failures[i]);
      total += case_failures[i];
    end
    $display("failures = %0d", total);
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 10);
    for (int i = 0; i < 8; i++) begin
      code_history[i] = 5'd0;
      range_history[i] = 1'b0;
    end

    start_case("start");
    #5.0 rst_n = 1'b0;
    en = 1'b0;
    #1.0 checking = 1'b1;
    #300.0 rst_n = 1'b1;
    park(1'b1, 5'd31);

    start_case("enable_disable_up");
    enable_disable_up();

    start_case("enable_disable_down");
    enable_disable_down();

    start_case("quick_disable");
    quick_disable();

    start_case("both_pins");
    both_pins();

    start_case("settle_clock_stop");
    settle_clock_stop();

    start_case("ready_rules");
    ready_rules();

    start_case("code_change");
    code_change();

    start_case("range_change");
    range_change();

    start_case("reset_mid_ramp");
    reset_mid_ramp();

    start_case("filter_hold");
    filter_hold();

    start_case("stopped_clock_change");
    stopped_clock_change();

    start_case("stale_samples");
    stale_samples();

    summary();
    $finish;
  end

  // a runaway bench never reaches its summary
  initial begin
    #5ms;
    $fatal(1, "watchdog: the cases did not finish");
  end

endmodule
