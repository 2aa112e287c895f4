`timescale 1ns / 1ps

module penrill_reset_tb;

  localparam real Period = 100.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b1;
  logic       high_range = 1'b1;
  logic [4:0] code = 5'd31;
  wire  [4:0] on;
  wire        cas_en;
  wire        low_range;
  wire        settle;
  wire        idle;
  wire        ready;

  penrill_seq sequencer (
    .clk(clk), .rst_n(rst_n), .en(en), .high_range(high_range), .code(code),
    .on(on), .cas_en(cas_en), .low_range(low_range), .settle(settle), .idle(idle), .ready(ready)
  );

  always #(Period / 2.0) clk = ~clk;

  wire [9:0] outputs = {on, cas_en, low_range, settle, idle, ready};
  string names[10] = '{"ready", "idle", "settle", "low_range", "cas_en", "on[0]", "on[1]", "on[2]", "on[3]", "on[4]"};

  // each output counts once, from the first sample at which it is unknown
  bit [9:0] unknown = '0;
  bit       counting = 1'b0;
  int       unknown_before = 0;

  task automatic sample(input string phase);
    for (int i = 0; i < 10; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!counting) unknown_before++;
        else if (!unknown[i]) begin
          unknown[i] = 1'b1;
          $display("%s unknown %s at %t", names[i], phase, $realtime);
        end
      end
    end
  endtask

  task automatic run(input int count, input string phase);
    repeat (count) begin
      @(posedge clk);
      #1 sample(phase);
      @(negedge clk);
      sample(phase);
    end
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 10);

    // flip-flops start unknown, with the clock running and every input known
    #230.0;
    sample("before reset");
    rst_n = 1'b0;
    counting = 1'b1;
    #1 sample("as reset is applied");
    run(4, "during reset");
    #30.0 rst_n = 1'b1;
    #1 sample("as reset is released");

    // ramp, target and range changes, disable and enable
    run(90, "in the ramp");
    #20.0 code = 5'd9;
    run(40, "after a code change");
    #20.0 high_range = 1'b0;
    run(60, "after a range change");
    #20.0 en = 1'b0;
    run(4, "with en low");
    #20.0 en = 1'b1;
    run(30, "after en");

    // reset again with en low, released before en
    #20.0 rst_n = 1'b0;
    en = 1'b0;
    #1 sample("as reset is applied");
    run(3, "during reset");
    #30.0 rst_n = 1'b1;
    run(3, "with en low");
    #20.0 en = 1'b1;
    run(30, "after en");

    if (unknown_before == 0) $fatal(1, "no output was unknown before reset, so the test sees nothing");
    $display("unknown_before_reset = %0d", unknown_before);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
