// Reset testbench: every output must be known once rst_n has been low.
`timescale 1ns / 1ps

module tb_reset;

  // Both start asserted at time zero, with no edge for the flops to see.
  logic       sample = 1'b1;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic [9:0] force_code = 10'd0;
  logic       ready = 1'b0;
  logic       comp = 1'b0;

  wire [9:0] dac, dac_n, data;
  wire       clkreq, eoc, decision;

  boule_sar_ctrl dut (.*);

  integer unknown_outputs = 0;
  integer failures = 0;

  wire [32:0] outputs = {dac, dac_n, clkreq, data, eoc, decision};

  task automatic check_known(input string label);
    integer count = 0;
    for (int i = 0; i < 33; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        count++;
    if (count != 0) begin
      $display("FAIL %s: %0d unknown outputs (%b)", label, count, outputs);
      failures++;
    end
    unknown_outputs += count;
  endtask

  initial begin
    #10 check_known("in reset");
    if (dac !== 10'd512 || dac_n !== 10'd511 || clkreq !== 1'b0 || eoc !== 1'b0 || data !== 10'd0) begin
      $display("FAIL reset values dac=%0d clkreq=%b eoc=%b data=%0d", dac, clkreq, eoc, data);
      failures++;
    end

    #10 rst_n = 1'b1;
    #10 check_known("tracking after reset");
    if (dac !== 10'd512) begin
      $display("FAIL tracking code %0d", dac);
      failures++;
    end

    sample = 1'b0;
    #10 check_known("first conversion");
    if (clkreq !== 1'b1) begin
      $display("FAIL clkreq low after sampling");
      failures++;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
