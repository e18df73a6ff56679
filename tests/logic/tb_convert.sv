// Conversion testbench with a behavioural comparator on the trial code.
`timescale 1ns / 1ps

module tb_convert;

  logic       sample = 1'b1;
  logic       rst_n;
  logic       test = 1'b0;
  logic [9:0] force_code = 10'd0;
  logic       ready = 1'b0;
  logic       comp = 1'b0;

  wire [9:0] dac, dac_n, data;
  wire       clkreq, eoc, decision;

  boule_sar_ctrl dut (.*);

  real    vin = 0.0;           // input in LSB
  real    wait_ns = 3.0;       // comparator clock delay plus resolution
  integer decisions = 0;
  integer failures = 0;
  integer late_at = -1;        // decision index to delay past sample

  // COMPARATOR
  // A decision once started always completes, even if sample rises first.
  initial forever begin
    wait (clkreq === 1'b1);
    if (decisions == late_at)
      #40;
    else
      #(wait_ns);
    comp = vin > real'(dac);
    #0.2 ready = 1'b1;
    decisions++;
    #1 ready = 1'b0;
    #0.5;
  end

  // TRACKING CODE CHECK
  logic tracking = 1'b0;

  always @(posedge sample) #0.1 tracking = sample;
  always @(negedge sample) tracking = 1'b0;

  always @(dac or ready or tracking)
    if (tracking && rst_n === 1'b1 && dac !== 10'd512) begin
      $display("FAIL dac=%0d while tracking at %0t", dac, $time);
      failures++;
    end

  task automatic convert(input real level, output logic [9:0] code);
    vin = level;
    decisions = 0;
    #20 sample = 1'b0;
    fork : run
      wait (eoc === 1'b1);
      #500 begin
        $display("FAIL no eoc for input %f", level);
        failures++;
      end
    join_any
    disable run;
    #5 code = data;
    sample = 1'b1;
    #2;
  endtask

  task automatic expect_code(input real level);
    logic [9:0] code;
    integer expected;
    convert(level, code);
    expected = (level <= 0.0) ? 0 : ((level >= 1023.0) ? 1023 : $floor(level));
    if (code !== expected[9:0] || decisions != 10) begin
      $display("FAIL input %f gave %0d after %0d decisions, expected %0d", level, code, decisions, expected);
      failures++;
    end else
      $display("PASS input %f -> %0d", level, code);
    if (clkreq !== 1'b0 || eoc !== 1'b0 || dac !== 10'd512) begin
      $display("FAIL state after sample rise clkreq=%b eoc=%b dac=%0d", clkreq, eoc, dac);
      failures++;
    end
    if (data !== code) begin
      $display("FAIL data not held through tracking");
      failures++;
    end
  endtask

  initial begin
    logic [9:0] code;

    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    // NORMAL CONVERSIONS
    expect_code(0.3);
    expect_code(511.5);
    expect_code(512.5);
    expect_code(300.4);
    expect_code(777.2);
    expect_code(1023.7);

    // LATE DECISION
    // The fifth decision is held back until after sample has risen.
    vin = 345.6;
    decisions = 0;
    late_at = 4;
    #20 sample = 1'b0;
    wait (decisions == 4);
    #10 sample = 1'b1;
    #0.1 if (clkreq !== 1'b0 || dac !== 10'd512) begin
      $display("FAIL sample rise did not end the conversion");
      failures++;
    end
    wait (decisions == 5);
    #1;
    if (dac !== 10'd512 || eoc !== 1'b0) begin
      $display("FAIL late ready moved the code to %0d", dac);
      failures++;
    end else
      $display("PASS late ready ignored, code %0d", dac);
    #40 late_at = -1;
    expect_code(654.9);

    // TEST MODE
    test = 1'b1;
    force_code = 10'd700;
    vin = 701.3;
    decisions = 0;
    #20 sample = 1'b0;
    #1 if (dac !== 10'd700 || dac_n !== ~10'd700) begin
      $display("FAIL forced code %0d", dac);
      failures++;
    end
    wait (eoc === 1'b1);
    #5 if (decision !== 1'b1 || decisions != 1 || clkreq !== 1'b0) begin
      $display("FAIL test decision %b after %0d decisions", decision, decisions);
      failures++;
    end else
      $display("PASS test mode above force code");
    sample = 1'b1;
    #1 if (dac !== 10'd512) begin
      $display("FAIL test mode tracking code %0d", dac);
      failures++;
    end

    force_code = 10'd702;
    decisions = 0;
    #20 sample = 1'b0;
    wait (eoc === 1'b1);
    #5 if (decision !== 1'b0 || decisions != 1) begin
      $display("FAIL test decision %b after %0d decisions", decision, decisions);
      failures++;
    end else
      $display("PASS test mode below force code");
    sample = 1'b1;
    test = 1'b0;

    expect_code(123.4);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20000 $display("FAIL timeout");
    $display("failures = 1");
    $finish;
  end

endmodule
