// Real-number model of one Humshunt instance. In shunt-LDO mode vin is the node voltage, the input current
// follows from the larger of the ohmic line and the floor, and M1 passes its share of that current to the load
// and the divider. With ldo_en high vin is a supply and the cell is a plain LDO. The fitted figures are read at
// time zero from the parameter file named by +params<INDEX>= or else +params=.
module humshunt_model #(
  parameter int INDEX = 0
) (
  input real vin,
  input real vref,
  input real iload,
  input logic ldo_en,
  output real iin,
  output real vout,
  output int state,
  output real line_v0_v,
  output real line_rin_ohm,
  output real floor_v0_v,
  output real floor_rin_ohm,
  output real shunt_offset_a,
  output real shunt_sqrt_a,
  output real pass_fraction,
  output real iq_a,
  output real demand
);
  import humshunt_common::*;

  localparam int PARAMETER_COUNT = 16;

  real k;
  real mirror;
  real floor_offset_v;
  real floor_vout_gain;
  real vout_gain;
  real vout_rpass_ohm;
  real divider_ohm;
  real dropout_ohm;
  real ldo_iq_a;
  real a3_offset_v;
  real a3_sqrt_v;
  real rs_ohm;

  // Parameter file
  string parameter_file;
  real values[PARAMETER_COUNT];
  bit seen[PARAMETER_COUNT];

  // Icarus compares strings in a case statement as bit vectors, so the names are tested one by one
  function automatic int parameter_index(string name);
    if (name == "k") return 0;
    if (name == "mirror") return 1;
    if (name == "line_v0_v") return 2;
    if (name == "line_rin_ohm") return 3;
    if (name == "floor_offset_v") return 4;
    if (name == "floor_vout_gain") return 5;
    if (name == "floor_rin_ohm") return 6;
    if (name == "iq_a") return 7;
    if (name == "vout_gain") return 8;
    if (name == "vout_rpass_ohm") return 9;
    if (name == "divider_ohm") return 10;
    if (name == "dropout_ohm") return 11;
    if (name == "ldo_iq_a") return 12;
    if (name == "a3_offset_v") return 13;
    if (name == "a3_sqrt_v") return 14;
    if (name == "rs_ohm") return 15;
    return -1;
  endfunction

  function automatic real value_of(string name);
    int index = parameter_index(name);
    if (index < 0 || !seen[index]) $fatal(1, "%s: key %s is missing", parameter_file, name);
    return values[index];
  endfunction

  initial begin : read_parameters
    string file;
    string line;
    string text;
    string key;
    int handle;
    int number;
    int equals;
    int index;

    if (!$value$plusargs($sformatf("params%0d=%%s", INDEX), file) && !$value$plusargs("params=%s", file))
      $fatal(1, "humshunt_model %0d: no parameter file, give +params%0d=FILE or +params=FILE", INDEX, INDEX);
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "humshunt_model %0d: cannot open parameter file %s", INDEX, file);

    number = 0;
    while ($fgets(line, handle) != 0) begin
      number++;
      text = trim(line);
      if (text.len() == 0 || text[0] == "#") continue;

      equals = 0;
      while (equals < text.len() && text[equals] != "=") equals++;
      if (equals == 0 || equals == text.len())
        $fatal(1, "%s line %0d does not parse as name = value: %s", file, number, text);
      key = trim(text.substr(0, equals - 1));
      index = parameter_index(key);
      if (index < 0) $fatal(1, "%s line %0d: unknown key %s", file, number, key);
      if (seen[index]) $fatal(1, "%s line %0d: key %s is given twice", file, number, key);

      text = trim(text.substr(equals + 1, text.len() - 1));
      case (number_status(text))
        NUMBER_OK: ;
        NUMBER_NOT_FINITE: $fatal(1, "%s line %0d: value of %s is not finite: %s", file, number, key, text);
        default: $fatal(1, "%s line %0d: value of %s does not parse as a number: %s", file, number, key, text);
      endcase
      values[index] = number_value(text);
      seen[index] = 1'b1;
    end
    $fclose(handle);

    parameter_file = file;
    k = value_of("k");
    mirror = value_of("mirror");
    line_v0_v = value_of("line_v0_v");
    line_rin_ohm = value_of("line_rin_ohm");
    floor_offset_v = value_of("floor_offset_v");
    floor_vout_gain = value_of("floor_vout_gain");
    floor_rin_ohm = value_of("floor_rin_ohm");
    iq_a = value_of("iq_a");
    vout_gain = value_of("vout_gain");
    vout_rpass_ohm = value_of("vout_rpass_ohm");
    divider_ohm = value_of("divider_ohm");
    dropout_ohm = value_of("dropout_ohm");
    ldo_iq_a = value_of("ldo_iq_a");
    a3_offset_v = value_of("a3_offset_v");
    a3_sqrt_v = value_of("a3_sqrt_v");
    rs_ohm = value_of("rs_ohm");

    if (!(k > 0.0)) $fatal(1, "%s: k must be positive", file);
    if (!(line_rin_ohm > 0.0)) $fatal(1, "%s: line_rin_ohm must be positive", file);
    if (!(floor_rin_ohm > 0.0)) $fatal(1, "%s: floor_rin_ohm must be positive", file);
    if (!(divider_ohm > 0.0)) $fatal(1, "%s: divider_ohm must be positive", file);
    if (!(rs_ohm > 0.0)) $fatal(1, "%s: rs_ohm must be positive", file);
    if (a3_sqrt_v < 0.0) $fatal(1, "%s: a3_sqrt_v must not be negative", file);

    // the shunt term's steepest slope against Iin, at SHUNT_LEAST, must stay well under 1 for line_current
    if ((k + 1.0) * (mirror + 1.0) / rs_ohm * a3_sqrt_v * 0.5 * $sqrt(1.0e-3) / (SHUNT_LEAST * $sqrt(SHUNT_LEAST))
        > 0.5)
      $fatal(1, "%s: a3_sqrt_v is too large for the line's fixed-point steps", file);
  end

  // Output target and demand; A1's finite gain lets vout fall with the current that M1 carries
  real vtarget;

  assign vtarget = vout_gain * vref;
  assign demand = iload + vtarget / divider_ohm;
  assign floor_v0_v = floor_offset_v + floor_vout_gain * vtarget;
  assign pass_fraction = k * mirror / ((k + 1.0) * mirror + 1.0);
  assign shunt_offset_a = (k + 1.0) * (mirror + 1.0) / rs_ohm * a3_offset_v;
  assign shunt_sqrt_a = (k + 1.0) * (mirror + 1.0) / rs_ohm * a3_sqrt_v;

  // Shunt-LDO mode
  real i_line;
  real i_floor;
  real shunt_iin;
  real ipass;
  real shunt_vout;
  int shunt_state;

  assign i_line = line_current(vin, line_v0_v, line_rin_ohm, shunt_offset_a, shunt_sqrt_a, pass_fraction, iq_a,
                               demand);
  // The floor intercept is the one the node solver sees, so an instance reads exactly zero at its own onset
  assign i_floor = (vin - floor_v0_v) / floor_rin_ohm;
  assign shunt_iin = maximum(0.0, minimum(i_line, i_floor));
  assign shunt_state = (shunt_iin <= 0.0) ? STATE_OFF : (i_line <= i_floor) ? STATE_LINE : STATE_FLOOR;
  assign ipass = pass_fraction * maximum(0.0, shunt_iin - iq_a);
  // M1 passes ipass whatever the load takes, and M4 sinks the rest
  assign shunt_vout = maximum(0.0, (ipass >= demand)
                                   ? minimum(vtarget - vout_rpass_ohm * ipass, vin - dropout_ohm * demand)
                                   : minimum((vtarget - vout_rpass_ohm * ipass) * ipass / demand,
                                             vin - dropout_ohm * ipass));

  // LDO mode
  real ldo_vout;
  real ldo_iin;

  assign ldo_vout = maximum(0.0, minimum(vtarget - vout_rpass_ohm * demand, vin - dropout_ohm * demand));
  assign ldo_iin = ldo_iq_a + iload + ldo_vout / divider_ohm;

  // Open or unknown ldo_en is shunt-LDO mode, as the cell's weak pull-down makes it
  assign iin = (ldo_en === 1'b1) ? ldo_iin : shunt_iin;
  assign vout = (ldo_en === 1'b1) ? ldo_vout : shunt_vout;
  assign state = (ldo_en === 1'b1) ? STATE_LDO : shunt_state;

endmodule
