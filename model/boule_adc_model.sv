// Real-number model of the Boule converter, with its own SAR control doing the search.
`timescale 1ps / 1ps

module boule_adc_model (
    input  real        vin,         // held differential input, V
    input  logic       sample,
    input  logic       rst_n,
    input  logic       test,
    input  logic [9:0] force_code,
    output logic [9:0] data,
    output logic       eoc,
    output logic       decision
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam logic [9:0] TRACKING_CODE = 10'd512;
  localparam integer NEWTON_STEPS = 6;

  // PARAMETERS
  // Set by the bench before the first sampling edge.
  real weight_p[10];        // Ca - Cb of each bit, P half, F
  real weight_n[10];        // the same, N half
  real ctop_p = 250e-15;    // whole top-plate capacitance, P half, F
  real ctop_n = 250e-15;
  real vref = 1.5;
  real temperature = 27.0;  // C, for kT/C
  real offset = 0.0;        // comparator offset, input-referred, V
  real noise_rms = 0.0;     // comparator noise, input-referred, V rms (.noise estimate)
  bit  sampling_noise = 1'b1;
  integer seed = 1;
  // Top-plate curve C(v) = ctop (1 + vc1 (v - common) + vc2 (v - common)^2), from the
  // junctions and dummy channels on each top plate. Zeros give straight capacitors.
  real vc1_p = 0.0;         // 1/V
  real vc2_p = 0.0;         // 1/V^2
  real vc1_n = 0.0;
  real vc2_n = 0.0;
  real common = 0.75;       // held common mode of the top plates, V

  // Loop timing, ps. The bench may stretch resolve_ps to make a ready late.
  integer clock_delay_ps = 2000;
  integer resolve_ps = 800;
  integer reset_ps = 400;

  // CONTROL
  logic [9:0] dac, dac_n;
  logic       clkreq, ready, comp;

  boule_sar_ctrl control (
      .sample, .rst_n, .test, .force_code, .ready, .comp,
      .dac, .dac_n, .clkreq, .data, .eoc, .decision
  );

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // TOP PLATES
  // Each top plate keeps the charge it held at the sampling edge. A P finger pair adds
  // its weight times VREF when its bit is low (inverter drivers), an N pair when it is high.
  // Charges count from the common mode.
  real charge_p, charge_n;

  function automatic real curve_charge(input real delta, input real ctop, input real vc1, input real vc2);
    return ctop * (delta + vc1 * delta * delta / 2.0 + vc2 * delta * delta * delta / 3.0);
  endfunction

  // Newton's method from the straight capacitor, exact at once when the curve is straight.
  function automatic real top_voltage(input real charge, input real ctop, input real vc1, input real vc2);
    real delta = charge / ctop;
    for (int step = 0; step < NEWTON_STEPS; step++)
      delta -= (curve_charge(delta, ctop, vc1, vc2) - charge) / (ctop * (1.0 + vc1 * delta + vc2 * delta * delta));
    return common + delta;
  endfunction

  function automatic real bottom_charge_p(input logic [9:0] code);
    real sum = 0.0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if (!code[bit_index]) sum += vref * weight_p[bit_index];
    return sum;
  endfunction

  function automatic real bottom_charge_n(input logic [9:0] code);
    real sum = 0.0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if (code[bit_index]) sum += vref * weight_n[bit_index];
    return sum;
  endfunction

  function automatic real top_p(input logic [9:0] code);
    return top_voltage(charge_p + bottom_charge_p(code), ctop_p, vc1_p, vc2_p);
  endfunction

  function automatic real top_n(input logic [9:0] code);
    return top_voltage(charge_n + bottom_charge_n(code), ctop_n, vc1_n, vc2_n);
  endfunction

  // SAMPLING
  // The switches open with the tracking code on the fingers. kT/C is drawn per side.
  real held_p, held_n;

  always @(negedge sample) begin
    held_p = common + vin / 2;
    held_n = common - vin / 2;
    if (sampling_noise) begin
      held_p += gaussian() * $sqrt(BOLTZMANN * (temperature + 273.15) / ctop_p);
      held_n += gaussian() * $sqrt(BOLTZMANN * (temperature + 273.15) / ctop_n);
    end
    charge_p = curve_charge(held_p - common, ctop_p, vc1_p, vc2_p) - bottom_charge_p(TRACKING_CODE);
    charge_n = curve_charge(held_n - common, ctop_n, vc1_n, vc2_n) - bottom_charge_n(TRACKING_CODE);
  end

  // COMPARATOR AND LOOP CLOCK
  // The clock rises a loop delay after ready has fallen with a request, and falls on
  // ready. A decision once clocked always completes, even if sample rises first.
  logic clk = 1'b0;

  initial begin
    ready = 1'b0;
    comp = 1'b0;
    forever begin
      wait (clkreq === 1'b1 && ready === 1'b0);
      #(clock_delay_ps);
      if (clkreq !== 1'b1) continue;
      clk = 1'b1;
      #(resolve_ps);
      comp = top_p(dac) - top_n(dac) + offset + noise_rms * gaussian() > 0.0;
      ready = 1'b1;
      #(reset_ps) clk = 1'b0;
      #(reset_ps) ready = 1'b0;
    end
  end

endmodule
