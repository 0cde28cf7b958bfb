// Operating points of one Humshunt instance from +points=FILE into +out=FILE
module tb_points;
  import humshunt_common::*;

  // Shunt-LDO mode: a group of one
  real itotal;
  real vref[1];
  real iload[1];
  real vin;
  real unused_iin[1];
  real vout[1];
  int state[1];

  humshunt_group #(
    .N(1)
  ) group (
    .itotal(itotal),
    .vref(vref),
    .iload(iload),
    .vin(vin),
    .iin(unused_iin),
    .vout(vout),
    .state(state)
  );

  // LDO mode
  real supply_vin;
  real supply_vref;
  real supply_iload;
  real supply_iin;
  real supply_vout;
  int supply_state;
  real unused_line_v0_v;
  real unused_line_rin_ohm;
  real unused_floor_v0_v;
  real unused_floor_rin_ohm;
  real unused_shunt_offset_a;
  real unused_shunt_sqrt_a;
  real unused_pass_fraction;
  real unused_iq_a;
  real unused_demand;

  humshunt_model #(
    .INDEX(0)
  ) supplied (
    .vin(supply_vin),
    .vref(supply_vref),
    .iload(supply_iload),
    .ldo_en(1'b1),
    .iin(supply_iin),
    .vout(supply_vout),
    .state(supply_state),
    .line_v0_v(unused_line_v0_v),
    .line_rin_ohm(unused_line_rin_ohm),
    .floor_v0_v(unused_floor_v0_v),
    .floor_rin_ohm(unused_floor_rin_ohm),
    .shunt_offset_a(unused_shunt_offset_a),
    .shunt_sqrt_a(unused_shunt_sqrt_a),
    .pass_fraction(unused_pass_fraction),
    .iq_a(unused_iq_a),
    .demand(unused_demand)
  );

  // A point is "itotal_a iload_a vref_v" in shunt-LDO mode or "ldo vin_v iload_a vref_v" in LDO mode, where the
  // first column written is the input current drawn
  initial begin : run
    string points_file;
    string out_file;
    string line;
    string text;
    int points;
    int out;
    int number;
    int first;
    real field[3];

    if (!$value$plusargs("points=%s", points_file)) $fatal(1, "tb_points: give +points=FILE");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "tb_points: give +out=FILE");
    points = $fopen(points_file, "r");
    if (points == 0) $fatal(1, "tb_points: cannot open %s", points_file);
    out = $fopen(out_file, "w");
    if (out == 0) $fatal(1, "tb_points: cannot write %s", out_file);

    number = 0;
    while ($fgets(line, points) != 0) begin
      number++;
      text = trim(line);
      if (text.len() == 0 || text[0] == "#") continue;

      first = (word(text, 0) == "ldo") ? 1 : 0;
      if (word_count(text) != first + 3)
        $fatal(1, "%s line %0d does not hold a point: %s", points_file, number, text);
      for (int position = 0; position < 3; position++) begin
        if (number_status(word(text, first + position)) != NUMBER_OK)
          $fatal(1, "%s line %0d does not hold a point: %s", points_file, number, text);
        field[position] = number_value(word(text, first + position));
      end

      if (first == 0) begin
        itotal = field[0];
        iload[0] = field[1];
        vref[0] = field[2];
        #1;
        $fdisplay(out, "%.12e %.12e %.12e %.12e %.12e %s", itotal, iload[0], vref[0], vin, vout[0],
                  state_name(state[0]));
      end else begin
        supply_vin = field[0];
        supply_iload = field[1];
        supply_vref = field[2];
        #1;
        $fdisplay(out, "%.12e %.12e %.12e %.12e %.12e %s", supply_iin, supply_iload, supply_vref, supply_vin,
                  supply_vout, state_name(supply_state));
      end
    end

    $fclose(points);
    $fclose(out);
    $finish;
  end

endmodule
