// Runs the converter model on a file of held inputs and writes one code per conversion.
`timescale 1ps / 1ps

module model_run;

  localparam integer PERIOD_PS = 500000;  // 2 MS/s
  localparam integer TRACK_PS = 200000;
  localparam integer RESET_PS = 20000;

  real        vin = 0.0;
  logic       sample = 1'b1;
  logic       rst_n = 1'b0;
  logic       test = 1'b0;
  logic [9:0] force_code = 10'd0;
  wire  [9:0] data;
  wire        eoc, decision;

  boule_adc_model model (.*);

  // PARAMETER FILE
  // One "name value" pair a line. A name the model lacks, one given twice, or one left out
  // stops the run. A half's table_points knots each take a table_delta and a table_charge.
  localparam integer PARAMETERS = 35;
  localparam integer TABLE_SIZE = 64;

  logic [TABLE_SIZE - 1:0] given_delta_p, given_charge_p, given_delta_n, given_charge_n;

  // Knot index of a table entry's name, or -1 where the name is not exactly prefix and index.
  function automatic integer knot_index(input string name, input string prefix);
    integer index;
    string  head, tail;
    if (name.len() <= prefix.len()) return -1;
    head = name.substr(0, prefix.len() - 1);
    if (head != prefix) return -1;
    tail = name.substr(prefix.len(), name.len() - 1);
    index = tail.atoi();
    if (index < 0 || index >= TABLE_SIZE || name != $sformatf("%s%0d", prefix, index)) return -1;
    return index;
  endfunction

  task automatic set_knot(input string name, input real value, output bit known);
    integer delta_p, charge_p, delta_n, charge_n;
    delta_p = knot_index(name, "table_delta_p");
    charge_p = knot_index(name, "table_charge_p");
    delta_n = knot_index(name, "table_delta_n");
    charge_n = knot_index(name, "table_charge_n");
    known = 1'b1;
    if (delta_p >= 0) begin
      if (given_delta_p[delta_p]) $fatal(1, "%s given twice", name);
      model.table_delta_p[delta_p] = value;
      given_delta_p[delta_p] = 1'b1;
    end else if (charge_p >= 0) begin
      if (given_charge_p[charge_p]) $fatal(1, "%s given twice", name);
      model.table_charge_p[charge_p] = value;
      given_charge_p[charge_p] = 1'b1;
    end else if (delta_n >= 0) begin
      if (given_delta_n[delta_n]) $fatal(1, "%s given twice", name);
      model.table_delta_n[delta_n] = value;
      given_delta_n[delta_n] = 1'b1;
    end else if (charge_n >= 0) begin
      if (given_charge_n[charge_n]) $fatal(1, "%s given twice", name);
      model.table_charge_n[charge_n] = value;
      given_charge_n[charge_n] = 1'b1;
    end else known = 1'b0;
  endtask

  function automatic integer knot_count(input string name, input real value);
    if (value != $itor($rtoi(value)) || value < 0.0 || value > TABLE_SIZE)
      $fatal(1, "%s must be a whole number from 0 to %0d, not %g", name, TABLE_SIZE, value);
    return $rtoi(value);
  endfunction

  // Every knot below the count given, and none above it.
  task automatic check_knots(input string half, input integer points, input logic [TABLE_SIZE - 1:0] deltas,
                             input logic [TABLE_SIZE - 1:0] charges);
    for (int index = 0; index < TABLE_SIZE; index++) begin
      if (index < points && !(deltas[index] && charges[index]))
        $fatal(1, "the %s half's charge table of %0d knots leaves out knot %0d", half, points, index);
      if (index >= points && (deltas[index] || charges[index]))
        $fatal(1, "the %s half's charge table of %0d knots gives knot %0d", half, points, index);
    end
  endtask

  task automatic set_parameter(input string name, input real value, output integer slot);
    integer index;
    slot = -1;
    if ($sscanf(name, "weight_p%d", index) == 1 && index >= 0 && index < 10) begin
      model.weight_p[index] = value;
      slot = index;
    end else if ($sscanf(name, "weight_n%d", index) == 1 && index >= 0 && index < 10) begin
      model.weight_n[index] = value;
      slot = 10 + index;
    end else if (name == "ctop_p") begin
      model.ctop_p = value;
      slot = 20;
    end else if (name == "ctop_n") begin
      model.ctop_n = value;
      slot = 21;
    end else if (name == "vref") begin
      model.vref = value;
      slot = 22;
    end else if (name == "temperature") begin
      model.temperature = value;
      slot = 23;
    end else if (name == "offset") begin
      model.offset = value;
      slot = 24;
    end else if (name == "noise_rms") begin
      model.noise_rms = value;
      slot = 25;
    end else if (name == "sampling_noise") begin
      model.sampling_noise = value != 0.0;
      slot = 26;
    end else if (name == "seed") begin
      model.seed = $rtoi(value);
      slot = 27;
    end else if (name == "vc1_p") begin
      model.vc1_p = value;
      slot = 28;
    end else if (name == "vc2_p") begin
      model.vc2_p = value;
      slot = 29;
    end else if (name == "vc1_n") begin
      model.vc1_n = value;
      slot = 30;
    end else if (name == "vc2_n") begin
      model.vc2_n = value;
      slot = 31;
    end else if (name == "common") begin
      model.common = value;
      slot = 32;
    end else if (name == "table_points_p") begin
      model.table_points_p = knot_count(name, value);
      slot = 33;
    end else if (name == "table_points_n") begin
      model.table_points_n = knot_count(name, value);
      slot = 34;
    end
  endtask

  task automatic read_parameters(input string path);
    integer                  handle, count, slot;
    string                   name;
    real                     value;
    logic [PARAMETERS - 1:0] given;
    bit                      knot;
    given = '0;
    given_delta_p = '0;
    given_charge_p = '0;
    given_delta_n = '0;
    given_charge_n = '0;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(handle)) begin
      count = $fscanf(handle, " %s %f ", name, value);
      if (count == -1) break;
      if (count != 2) $fatal(1, "unreadable line in %s", path);
      set_knot(name, value, knot);
      if (knot) continue;
      set_parameter(name, value, slot);
      if (slot < 0) $fatal(1, "unknown parameter %s in %s", name, path);
      if (given[slot]) $fatal(1, "parameter %s given twice in %s", name, path);
      given[slot] = 1'b1;
    end
    $fclose(handle);
    if (!(&given)) $fatal(1, "%s leaves out parameters (given %b)", path, given);
    check_knots("P", model.table_points_p, given_delta_p, given_charge_p);
    check_knots("N", model.table_points_n, given_delta_n, given_charge_n);
    model.prepare_tables();
  endtask

  // CONVERSIONS
  // The first conversion after reset is discarded. Each code is read at the end of its
  // period, where eoc must be high.
  task automatic convert(input real value, output logic [9:0] code);
    sample = 1'b1;
    #1000 vin = value;
    #(TRACK_PS - 1000) sample = 1'b0;
    #(PERIOD_PS - TRACK_PS - 1000);
    if (eoc !== 1'b1) $fatal(1, "no end of conversion for the input %g V", value);
    code = data;
    #1000;
  endtask

  initial begin
    string      parameters, inputs, codes;
    integer     source, sink, count, conversions;
    real        value;
    logic [9:0] code;

    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "+parameters= missing");
    if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "+inputs= missing");
    if (!$value$plusargs("codes=%s", codes)) $fatal(1, "+codes= missing");
    read_parameters(parameters);

    source = $fopen(inputs, "r");
    if (source == 0) $fatal(1, "cannot open %s", inputs);
    sink = $fopen(codes, "w");
    if (sink == 0) $fatal(1, "cannot write %s", codes);

    #RESET_PS rst_n = 1'b1;
    #(PERIOD_PS - RESET_PS);
    convert(0.0, code);

    conversions = 0;
    while (!$feof(source)) begin
      count = $fscanf(source, " %f ", value);
      if (count == -1) break;
      if (count != 1) $fatal(1, "unreadable input after %0d conversions", conversions);
      convert(value, code);
      $fdisplay(sink, "%0d", code);
      conversions++;
    end
    $fclose(source);
    $fclose(sink);
    $display("conversions = %0d", conversions);
    $finish;
  end

endmodule
