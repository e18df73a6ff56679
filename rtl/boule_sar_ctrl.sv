// Asynchronous SAR control of the Boule ADC, clocked by the comparator's ready.
`timescale 100ps / 100ps

module boule_sar_ctrl (
    input  logic       sample,
    input  logic       rst_n,
    input  logic       test,
    input  logic [9:0] force_code,
    input  logic       ready,
    input  logic       comp,
    output logic [9:0] dac,
    output logic [9:0] dac_n,
    output logic       clkreq,
    output logic [9:0] data,
    output logic       eoc,
    output logic       decision
);

  logic       hold;
  logic       clear;
  logic       conv;
  logic       step;      // ready gated by conv
  logic [9:0] code;
  logic [9:0] trial;     // one-hot bit under decision

  // CONVERSION WINDOW
  // always_comb runs once at time zero after the flops are armed, so a
  // simulation that starts in hold still resets them.
  always_comb hold = sample | ~rst_n;
  always_comb clear = ~rst_n;

  assign conv   = ~hold & ~eoc;
  assign step   = ready & conv;
  assign clkreq = conv;

  // The bit under decision is the lowest set bit of the code, because every
  // bit below the trial bit is still zero. This saves a pointer register.
  assign trial = code & (~code + 10'd1);

  // SEARCH REGISTER
  // Held at mid-scale for as long as hold is high and never reset at eoc,
  // so the data load cannot race a reset.
  always_ff @(posedge step or posedge hold)
    if (hold)
      code <= 10'b1000000000;
    else
      code <= (code & ~trial) | (comp ? trial : 10'd0) | (trial >> 1);

  always_ff @(posedge step or posedge hold)
    if (hold)
      eoc <= 1'b0;
    else if (test || trial[0])
      eoc <= 1'b1;

  // RESULT
  always_ff @(posedge step or posedge clear)
    if (clear) begin
      data     <= 10'd0;
      decision <= 1'b0;
    end else begin
      decision <= comp;
      if (trial[0] && !test)
        data <= {code[9:1], comp};
    end

  // DAC DRIVE
  assign dac   = (test && !hold) ? force_code : code;
  assign dac_n = ~dac;

endmodule
