// Self-checking testbench of the SAR control inside the converter model, against an ideal search.
`timescale 1ps / 1ps

module tb_adc_model;

  localparam integer PERIOD_PS = 500000;  // 2 MS/s
  localparam integer TRACK_PS = 200000;
  localparam integer RESET_PS = 20000;
  localparam integer INPUT_PS = 1000;
  localparam integer RANDOM_INPUTS = 200;
  localparam integer RANDOM_FORCED = 8;
  localparam real    NEAR_LSB = 1e-3;     // threshold cases, either side
  localparam real    MARGIN_LSB = 1e-4;   // least distance from any trial level
  localparam logic [9:0] TRACKING_CODE = 10'd512;

  real        vin = 0.0;
  logic       sample = 1'b1;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic [9:0] force_code = 10'd0;
  wire  [9:0] data;
  wire        eoc, decision;

  boule_adc_model model (.*);

  integer failures = 0;
  integer conversions = 0;
  integer test_conversions = 0;
  integer special_cases = 0;
  integer random_seed = 20250;

  // DAC LEVELS
  // The bench keeps its own copy of the weights it gives the model, and derives every
  // expected code from that copy.
  real weight_p[10];
  real weight_n[10];
  real ctop_p, ctop_n, vref;
  real lsb;  // mean step over the whole range
  string weight_set;

  function automatic real level(input logic [9:0] code);
    real sum;
    sum = 0.0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      sum += (real'(code[bit_index]) - real'(TRACKING_CODE[bit_index]))
             * (weight_p[bit_index] / ctop_p + weight_n[bit_index] / ctop_n);
    return vref * sum;
  endfunction

  function automatic logic [9:0] ideal_code(input real input_level);
    logic [9:0] code, trial;
    code = 10'd0;
    for (int bit_index = 9; bit_index >= 0; bit_index--) begin
      trial = code | (10'd1 << bit_index);
      if (input_level > level(trial)) code = trial;
    end
    return code;
  endfunction

  function automatic real distance(input real first, input real second);
    return first > second ? first - second : second - first;
  endfunction

  // Distance of the input from the nearest level that the ideal search compares it with.
  function automatic real search_margin(input real input_level);
    logic [9:0] code, trial;
    real margin;
    code = 10'd0;
    margin = 1.0e9;
    for (int bit_index = 9; bit_index >= 0; bit_index--) begin
      trial = code | (10'd1 << bit_index);
      if (distance(input_level, level(trial)) < margin) margin = distance(input_level, level(trial));
      if (input_level > level(trial)) code = trial;
    end
    return margin;
  endfunction

  task automatic apply_weights();
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      model.weight_p[bit_index] = weight_p[bit_index];
      model.weight_n[bit_index] = weight_n[bit_index];
    end
    model.ctop_p = ctop_p;
    model.ctop_n = ctop_n;
    model.vref = vref;
    lsb = (level(10'd1023) - level(10'd0)) / 1023.0;
  endtask

  // Binary weights of 0.15 fF units on 250 fF top plates give a 1.8 mV step.
  task automatic binary_weights();
    weight_set = "binary";
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      weight_p[bit_index] = 0.15e-15 * (1 << bit_index);
      weight_n[bit_index] = weight_p[bit_index];
    end
    ctop_p = 250e-15;
    ctop_n = 250e-15;
    vref = 1.5;
    apply_weights();
  endtask

  // Halves that differ. Over both halves the MSB is 1% lighter than all the bits below it
  // and bit 8 is 2% heavier than the bits below it, so some codes are never reached and
  // others are wider than one step.
  task automatic uneven_weights();
    real units_p[10], units_n[10];
    weight_set = "uneven";
    units_p = '{1.00, 1.96, 4.10, 7.80, 16.3, 31.2, 65.0, 124.0, 262.0, 498.0};
    units_n = '{1.05, 1.90, 4.00, 8.10, 15.8, 32.4, 63.1, 129.5, 255.0, 515.0};
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      weight_p[bit_index] = 0.15e-15 * units_p[bit_index];
      weight_n[bit_index] = 0.15e-15 * units_n[bit_index];
    end
    ctop_p = 250e-15;
    ctop_n = 240e-15;
    vref = 1.5;
    apply_weights();
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(random_seed)) / 4294967296.0);
  endfunction

  // OUTPUT CHECKS
  wire [32:0] outputs = {model.dac, model.dac_n, model.clkreq, data, eoc, decision};

  task automatic fail(input string message);
    $display("FAIL %s [%s weights] at %0t ps", message, weight_set, $time);
    failures++;
  endtask

  task automatic check_known(input string label);
    if ($isunknown(outputs))
      fail($sformatf("%s: unknown output, dac=%b dac_n=%b clkreq=%b data=%b eoc=%b decision=%b",
                     label, model.dac, model.dac_n, model.clkreq, data, eoc, decision));
  endtask

  always @(eoc) #1 check_known("eoc edge");

  // DECISION COUNT
  // Comparator clock rises since the last sampling edge, and their number when eoc rose.
  integer clocks = 0;
  integer clocks_at_eoc = -1;

  always @(negedge sample) begin
    clocks = 0;
    clocks_at_eoc = -1;
  end

  always @(posedge model.clk) clocks++;
  always @(posedge eoc) clocks_at_eoc = clocks;

  // TRACKING CHECKS
  logic [9:0] held_data;  // data must hold this through tracking
  bit         data_held = 1'b0;

  task automatic check_tracking(input string label);
    check_known(label);
    if (model.dac !== TRACKING_CODE || model.dac_n !== ~TRACKING_CODE || model.clkreq !== 1'b0 || eoc !== 1'b0)
      fail($sformatf("%s: dac=%0d dac_n=%0d clkreq=%b eoc=%b", label, model.dac, model.dac_n, model.clkreq, eoc));
    if (data_held && data !== held_data)
      fail($sformatf("%s: data %0d did not hold %0d", label, data, held_data));
  endtask

  // ONE PERIOD
  // Tracking is checked at 100 ns and 199 ns, outputs are checked 20 ns after the
  // sampling edge, mid-search, and the result is read at 499 ns. A normal search of ten
  // 3.6 ns decisions ends about 35 ns after the sampling edge.
  time        period_start;
  logic [9:0] read_code;
  logic       read_eoc;
  integer     read_clocks, read_clocks_at_eoc;

  task automatic period(input real input_level, input string label);
    period_start = $time;
    sample = 1'b1;
    #INPUT_PS vin = input_level;
    #(100000 - INPUT_PS) check_tracking({label, ", tracking"});
    #99000 check_tracking({label, ", before the sampling edge"});
    #1000 sample = 1'b0;
    #20000 check_known({label, ", converting"});
    #279000 check_known({label, ", end of period"});
    read_code = data;
    read_eoc = eoc;
    read_clocks = clocks;
    read_clocks_at_eoc = clocks_at_eoc;
    #1000;
  endtask

  function automatic string describe(input real input_level);
    return $sformatf("input %.4f LSB from mid-scale", input_level / lsb);
  endfunction

  task automatic check_defined(input real input_level, input string label);
    if (search_margin(input_level) < MARGIN_LSB * lsb)
      fail($sformatf("%s: %s lies on a trial level, so the ideal search has no answer", label, describe(input_level)));
  endtask

  // NORMAL CONVERSION
  task automatic convert(input real input_level, input string label);
    logic [9:0] expected;
    check_defined(input_level, label);
    expected = ideal_code(input_level);
    period(input_level, label);
    conversions++;
    if (read_eoc !== 1'b1 || read_clocks_at_eoc != 10 || read_clocks != 10 || read_code !== expected)
      fail($sformatf("%s: %s gave %0d with eoc %b after %0d decisions (%0d at eoc), expected %0d",
                     label, describe(input_level), read_code, read_eoc, read_clocks, read_clocks_at_eoc, expected));
    held_data = read_code;
    data_held = 1'b1;
  endtask

  // TEST CONVERSION
  // The forced code must reach the fingers from the sampling edge until sample rises.
  task automatic check_forced(input logic [9:0] code, input string label);
    check_known(label);
    if (model.dac !== code || model.dac_n !== ~code)
      fail($sformatf("%s: dac=%0d dac_n=%0d, forced %0d", label, model.dac, model.dac_n, code));
  endtask

  task automatic test_conversion(input logic [9:0] code, input real input_level);
    string label;
    logic expected;
    label = $sformatf("test mode at code %0d", code);
    expected = input_level > level(code);
    if (distance(input_level, level(code)) < MARGIN_LSB * lsb)
      fail($sformatf("%s: %s lies on the forced level", label, describe(input_level)));
    force_code = code;
    test = 1'b1;
    data_held = 1'b0;
    fork
      period(input_level, label);
      begin
        #(TRACK_PS + 1000) check_forced(code, {label, ", before the decision"});
        #50000 check_forced(code, {label, ", after the decision"});
        #247000 check_forced(code, {label, ", end of period"});
      end
    join
    test_conversions++;
    if (read_eoc !== 1'b1 || read_clocks_at_eoc != 1 || read_clocks != 1 || decision !== expected)
      fail($sformatf("%s: %s gave decision %b with eoc %b after %0d decisions (%0d at eoc), expected %b",
                     label, describe(input_level), decision, read_eoc, read_clocks, read_clocks_at_eoc, expected));
  endtask

  // RESET DURING A CONVERSION
  // Reset falls while the fifth decision resolves and is held into the next tracking phase.
  task automatic check_reset(input string label);
    check_known(label);
    if (model.dac !== TRACKING_CODE || model.clkreq !== 1'b0 || eoc !== 1'b0 || data !== 10'd0 || decision !== 1'b0)
      fail($sformatf("%s: dac=%0d clkreq=%b eoc=%b data=%0d decision=%b",
                     label, model.dac, model.clkreq, eoc, data, decision));
  endtask

  task automatic reset_during_conversion(input real first, input real second);
    integer clocks_in_reset;
    string  label;
    label = "reset during a conversion";
    special_cases++;
    fork
      period(first, label);
      begin
        #(TRACK_PS + 16800) rst_n = 1'b0;
        #1000 check_reset({label, ", 1 ns into reset"});
        clocks_in_reset = clocks;
        #281000 check_reset({label, ", end of period"});
      end
    join
    if (read_eoc !== 1'b0 || read_clocks != clocks_in_reset)
      fail($sformatf("%s: eoc %b and %0d decisions, %0d at reset", label, read_eoc, read_clocks, clocks_in_reset));
    held_data = 10'd0;
    data_held = 1'b1;
    fork
      convert(second, "first conversion after a reset during a conversion");
      #(RESET_PS) rst_n = 1'b1;
    join
  endtask

  // SAMPLE RISING DURING A CONVERSION
  // Sample rises 27.6 ns after the sampling edge, while the eighth decision resolves, so
  // that decision arrives 0.4 ns into tracking.
  task automatic cut_conversion(input real first, input real second);
    string label;
    label = "sample rising during a conversion";
    special_cases++;
    sample = 1'b1;
    #INPUT_PS vin = first;
    #(TRACK_PS - INPUT_PS) sample = 1'b0;
    #27600 sample = 1'b1;
    #1 if (model.clkreq !== 1'b0 || model.dac !== TRACKING_CODE || eoc !== 1'b0)
      fail($sformatf("%s: clkreq=%b dac=%0d eoc=%b just after sample rose", label, model.clkreq, model.dac, eoc));
    #9999 check_tracking({label, ", 10 ns after sample rose"});
    if (clocks != 8 || clocks_at_eoc != -1)
      fail($sformatf("%s: %0d decisions and eoc after %0d, expected 8 and none", label, clocks, clocks_at_eoc));
    convert(second, "conversion after a cut-off conversion");
  endtask

  // LATE READY
  // The chosen decision resolves for so long that its ready arrives in the next tracking
  // phase. With straddle set, that ready rises 0.3 ns before the next sampling edge and is
  // still high when it falls.
  task automatic late_ready(input real first, input real second, input integer late, input bit straddle);
    string  label;
    integer normal_ps;
    time    edge_ps, clock_ps;
    label = straddle ? "ready late across the next sampling edge" : "ready late, after sample rose";
    special_cases++;
    normal_ps = model.resolve_ps;
    fork
      begin
        period(first, label);
        if (read_eoc !== 1'b0 || read_clocks != late || data !== held_data)
          fail($sformatf("%s: cut-off conversion gave eoc %b and data %0d after %0d decisions, expected none, %0d and %0d",
                         label, read_eoc, data, read_clocks, held_data, late));
        convert(second, {"conversion after a ", label});
      end
      begin
        #TRACK_PS repeat (late - 1) @(posedge model.ready);
        edge_ps = period_start + PERIOD_PS + TRACK_PS;
        clock_ps = $time + 2 * model.reset_ps + model.clock_delay_ps;
        model.resolve_ps = straddle ? edge_ps - 300 - clock_ps : 400000;
        @(posedge model.clk) #1 model.resolve_ps = normal_ps;
        @(posedge model.ready) #1;
        if (sample !== 1'b1 || $time >= edge_ps)
          fail($sformatf("%s: the late ready came while sample was %b", label, sample));
        if (model.dac !== TRACKING_CODE || model.clkreq !== 1'b0 || eoc !== 1'b0)
          fail($sformatf("%s: the late ready moved dac to %0d, clkreq %b, eoc %b", label, model.dac, model.clkreq, eoc));
      end
    join
  endtask

  // CASES OF ONE WEIGHT SET
  localparam integer THRESHOLDS = 18;
  localparam integer FORCED = 10;
  integer threshold_codes[THRESHOLDS] =
      '{1, 2, 3, 128, 255, 256, 257, 384, 511, 512, 513, 640, 767, 768, 769, 1021, 1022, 1023};
  integer forced_codes[FORCED] = '{0, 1, 2, 341, 511, 512, 513, 682, 1022, 1023};

  task automatic check_reference(input real input_level, input integer code);
    if (weight_set == "binary" && ideal_code(input_level) != code)
      fail($sformatf("ideal search: %s gave %0d, expected %0d", describe(input_level), ideal_code(input_level), code));
  endtask

  task automatic weight_set_cases();
    real low, high;
    low = level(10'd0);
    high = level(10'd1023);

    // beyond the ends and at the end codes
    convert(-2.0 * vref, "far below full scale");
    convert(low - 10.0 * lsb, "below full scale");
    convert(low + 0.5 * lsb, "code 0");
    convert(high + 0.5 * lsb, "code 1023");
    convert(high + 10.0 * lsb, "above full scale");
    convert(2.0 * vref, "far above full scale");

    // either side of code thresholds
    for (int index = 0; index < THRESHOLDS; index++) begin
      check_reference(level(threshold_codes[index]) - NEAR_LSB * lsb, threshold_codes[index] - 1);
      check_reference(level(threshold_codes[index]) + NEAR_LSB * lsb, threshold_codes[index]);
      convert(level(threshold_codes[index]) - NEAR_LSB * lsb, $sformatf("just below level %0d", threshold_codes[index]));
      convert(level(threshold_codes[index]) + NEAR_LSB * lsb, $sformatf("just above level %0d", threshold_codes[index]));
    end

    // random inputs over full scale and a little beyond
    for (int index = 0; index < RANDOM_INPUTS; index++)
      convert(uniform(low - 4.0 * lsb, high + 4.0 * lsb), $sformatf("random input %0d", index));

    // test mode
    for (int index = 0; index < FORCED; index++) begin
      test_conversion(forced_codes[index], level(forced_codes[index]) + NEAR_LSB * lsb);
      test_conversion(forced_codes[index], level(forced_codes[index]) - NEAR_LSB * lsb);
    end
    for (int index = 0; index < RANDOM_FORCED; index++)
      test_conversion($unsigned($random(random_seed)) % 1024, uniform(low, high));
    test = 1'b0;
    convert(level(10'd600) + 0.5 * lsb, "normal conversion after test mode");
  endtask

  // RUN
  initial begin
    model.sampling_noise = 1'b0;
    model.noise_rms = 0.0;
    model.offset = 0.0;

    binary_weights();
    fork
      convert(level(10'd300) + 0.5 * lsb, "first conversion after reset");
      #RESET_PS rst_n = 1'b1;
    join
    weight_set_cases();

    // special cases, with MSBs that differ between the two inputs
    reset_during_conversion(level(10'd700) + 0.3 * lsb, level(10'd200) + 0.6 * lsb);
    cut_conversion(level(10'd650) + 0.2 * lsb, level(10'd100) + 0.7 * lsb);
    late_ready(level(10'd900) + 0.4 * lsb, level(10'd333) + 0.5 * lsb, 6, 1'b0);
    late_ready(level(10'd800) + 0.4 * lsb, level(10'd222) + 0.5 * lsb, 6, 1'b1);

    uneven_weights();
    weight_set_cases();

    $display("conversions = %0d", conversions);
    $display("test_conversions = %0d", test_conversions);
    $display("special_cases = %0d", special_cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // A run that hangs prints no figure.
  initial begin
    #(2000 * PERIOD_PS) $fatal(1, "timeout at %0t ps", $time);
  end

endmodule
