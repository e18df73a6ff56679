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
  localparam integer TABLE_SIZE = 64;
  localparam integer SOLVE_STEPS = 60;
  localparam real SOLVE_TOLERANCE = 1e-13;  // V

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
  // A charge table replaces a half's curve where three terms cannot follow it: knots of
  // charge against voltage from the common mode, rising in both, joined by a monotone
  // cubic and carried on along the end secants. vc1 and vc2 must then be zero.
  integer table_points_p = 0;  // 0 for the three-term curve
  integer table_points_n = 0;
  real table_delta_p[TABLE_SIZE];   // V
  real table_charge_p[TABLE_SIZE];  // C
  real table_delta_n[TABLE_SIZE];
  real table_charge_n[TABLE_SIZE];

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
  function automatic real curve_voltage(input real charge, input real ctop, input real vc1, input real vc2);
    real delta = charge / ctop;
    for (int step = 0; step < NEWTON_STEPS; step++)
      delta -= (curve_charge(delta, ctop, vc1, vc2) - charge) / (ctop * (1.0 + vc1 * delta + vc2 * delta * delta));
    return common + delta;
  endfunction

  // CHARGE TABLES
  // Each segment's cubic is kept as charge, slope, square and cube terms in u = v - knot,
  // the P half's at 0 to TABLE_SIZE - 1 and the N half's above. The sums follow
  // boule/model.py term by term, so that both find the same voltages.
  real    knot_delta[2 * TABLE_SIZE], knot_charge[2 * TABLE_SIZE];
  real    knot_slope[2 * TABLE_SIZE], knot_square[2 * TABLE_SIZE], knot_cube[2 * TABLE_SIZE];
  integer knots[2] = '{0, 0};
  bit     tables_ready = 1'b0;

  // Stops the run on a table that is short, long, not rising, or beside a three-term curve.
  // The slopes are weighted harmonic means of the secants inside and the end secants at the ends.
  task automatic prepare_table(input bit n_half);
    string  half = n_half ? "N" : "P";
    integer points = n_half ? table_points_n : table_points_p;
    integer base = n_half ? TABLE_SIZE : 0;
    real    secants[TABLE_SIZE];
    real    below, above, weight_below, weight_above, width;
    knots[n_half] = points;
    if (points == 0) return;
    if (points < 2 || points > TABLE_SIZE)
      $fatal(1, "the %s half's charge table has %0d knots, not 2 to %0d", half, points, TABLE_SIZE);
    if ((n_half ? vc1_n : vc1_p) != 0.0 || (n_half ? vc2_n : vc2_p) != 0.0)
      $fatal(1, "the %s half has both a charge table and a three-term curve", half);
    for (int index = 0; index < points; index++) begin
      knot_delta[base + index] = n_half ? table_delta_n[index] : table_delta_p[index];
      knot_charge[base + index] = n_half ? table_charge_n[index] : table_charge_p[index];
    end
    for (int index = 0; index + 1 < points; index++) begin
      if (!(knot_delta[base + index + 1] > knot_delta[base + index]) || !(knot_charge[base + index + 1] > knot_charge[base + index]))
        $fatal(1, "the %s half's charge table is not monotone: knot %0d does not rise above knot %0d", half, index + 1, index);
      secants[index] = (knot_charge[base + index + 1] - knot_charge[base + index]) / (knot_delta[base + index + 1] - knot_delta[base + index]);
    end
    knot_slope[base] = secants[0];
    for (int index = 1; index + 1 < points; index++) begin
      below = knot_delta[base + index] - knot_delta[base + index - 1];
      above = knot_delta[base + index + 1] - knot_delta[base + index];
      weight_below = 2.0 * above + below;
      weight_above = above + 2.0 * below;
      knot_slope[base + index] = (weight_below + weight_above) / (weight_below / secants[index - 1] + weight_above / secants[index]);
    end
    knot_slope[base + points - 1] = secants[points - 2];
    for (int index = 0; index + 1 < points; index++) begin
      width = knot_delta[base + index + 1] - knot_delta[base + index];
      knot_square[base + index] = (3.0 * secants[index] - 2.0 * knot_slope[base + index] - knot_slope[base + index + 1]) / width;
      knot_cube[base + index] = (knot_slope[base + index] + knot_slope[base + index + 1] - 2.0 * secants[index]) / (width * width);
    end
    knot_square[base + points - 1] = 0.0;
    knot_cube[base + points - 1] = 0.0;
  endtask

  task automatic prepare_tables();
    prepare_table(1'b0);
    prepare_table(1'b1);
    tables_ready = 1'b1;
  endtask

  function automatic real table_charge(input bit n_half, input real delta);
    integer low = n_half ? TABLE_SIZE : 0;
    integer high = low + knots[n_half] - 1;
    integer middle;
    real    u;
    if (delta <= knot_delta[low]) return knot_charge[low] + (delta - knot_delta[low]) * knot_slope[low];
    if (delta >= knot_delta[high]) return knot_charge[high] + (delta - knot_delta[high]) * knot_slope[high];
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (knot_delta[middle] <= delta) low = middle;
      else high = middle;
    end
    u = delta - knot_delta[low];
    return knot_charge[low] + u * (knot_slope[low] + u * (knot_square[low] + u * knot_cube[low]));
  endfunction

  // Newton's method kept inside its segment by bisection, so any rising table converges.
  function automatic real table_solve(input bit n_half, input real charge);
    integer low = n_half ? TABLE_SIZE : 0;
    integer high = low + knots[n_half] - 1;
    integer middle;
    real    left, right, delta, u, found, slope, error, trial;
    if (charge <= knot_charge[low]) return knot_delta[low] + (charge - knot_charge[low]) / knot_slope[low];
    if (charge >= knot_charge[high]) return knot_delta[high] + (charge - knot_charge[high]) / knot_slope[high];
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (knot_charge[middle] <= charge) low = middle;
      else high = middle;
    end
    left = knot_delta[low];
    right = knot_delta[high];
    delta = left + (charge - knot_charge[low]) * (right - left) / (knot_charge[high] - knot_charge[low]);
    for (int step = 0; step < SOLVE_STEPS; step++) begin
      u = delta - knot_delta[low];
      found = knot_charge[low] + u * (knot_slope[low] + u * (knot_square[low] + u * knot_cube[low]));
      slope = knot_slope[low] + u * (2.0 * knot_square[low] + 3.0 * knot_cube[low] * u);
      error = found - charge;
      if (error == 0.0) break;
      if (error > 0.0) right = delta;
      else left = delta;
      trial = slope > 0.0 ? delta - error / slope : left;
      if (!(left < trial && trial < right)) trial = (left + right) / 2.0;
      if ((trial > delta ? trial - delta : delta - trial) <= SOLVE_TOLERANCE) begin
        delta = trial;
        break;
      end
      delta = trial;
    end
    return delta;
  endfunction

  // TOP-PLATE VOLTAGE
  function automatic real plate_charge(input bit n_half, input real delta);
    if (knots[n_half] > 0) return table_charge(n_half, delta);
    return n_half ? curve_charge(delta, ctop_n, vc1_n, vc2_n) : curve_charge(delta, ctop_p, vc1_p, vc2_p);
  endfunction

  function automatic real top_voltage(input bit n_half, input real charge);
    if (knots[n_half] > 0) return common + table_solve(n_half, charge);
    return n_half ? curve_voltage(charge, ctop_n, vc1_n, vc2_n) : curve_voltage(charge, ctop_p, vc1_p, vc2_p);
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
    return top_voltage(1'b0, charge_p + bottom_charge_p(code));
  endfunction

  function automatic real top_n(input logic [9:0] code);
    return top_voltage(1'b1, charge_n + bottom_charge_n(code));
  endfunction

  // SAMPLING
  // The switches open with the tracking code on the fingers. kT/C is drawn per side.
  real held_p, held_n;

  always @(negedge sample) begin
    if (!tables_ready) prepare_tables();
    held_p = common + vin / 2;
    held_n = common - vin / 2;
    if (sampling_noise) begin
      held_p += gaussian() * $sqrt(BOLTZMANN * (temperature + 273.15) / ctop_p);
      held_n += gaussian() * $sqrt(BOLTZMANN * (temperature + 273.15) / ctop_n);
    end
    charge_p = plate_charge(1'b0, held_p - common) - bottom_charge_p(TRACKING_CODE);
    charge_n = plate_charge(1'b1, held_n - common) - bottom_charge_n(TRACKING_CODE);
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
