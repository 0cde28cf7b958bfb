// N Humshunt instances in shunt-LDO mode on one vin node fed by one current. Every instance draws the current
// of its own characteristic at the node voltage, and the node sits where those currents add up to itotal. The
// sum never falls as vin rises, so we find the node by a fixed number of bisection steps between the voltage
// where the first instance starts to conduct and the highest voltage any one instance needs to take all of
// itotal by itself.
module humshunt_group #(
  parameter int N = 2
) (
  input real itotal,
  input real vref[N],
  input real iload[N],
  output real vin,
  output real iin[N],
  output real vout[N],
  output int state[N]
);
  import humshunt_common::*;

  // 80 halvings take any bracket of a few volts down to adjacent doubles
  localparam int BISECTION_STEPS = 80;

  real line_v0_v[N];
  real line_rin_ohm[N];
  real floor_v0_v[N];
  real floor_rin_ohm[N];

  genvar member;
  for (member = 0; member < N; member = member + 1) begin : instances
    humshunt_model #(
      .INDEX(member)
    ) model (
      .vin(vin),
      .vref(vref[member]),
      .iload(iload[member]),
      .ldo_en(1'b0),
      .iin(iin[member]),
      .vout(vout[member]),
      .state(state[member]),
      .line_v0_v(line_v0_v[member]),
      .line_rin_ohm(line_rin_ohm[member]),
      .floor_v0_v(floor_v0_v[member]),
      .floor_rin_ohm(floor_rin_ohm[member])
    );
  end

  function automatic real node_current(real voltage);
    real total = 0.0;
    for (int index = 0; index < N; index++)
      total += input_current(voltage, line_v0_v[index], line_rin_ohm[index], floor_v0_v[index],
                             floor_rin_ohm[index]);
    return total;
  endfunction

  always @* begin : node
    real low;
    real high;
    real middle;

    low = maximum(line_v0_v[0], floor_v0_v[0]);
    high = input_voltage(itotal, line_v0_v[0], line_rin_ohm[0], floor_v0_v[0], floor_rin_ohm[0]);
    for (int index = 1; index < N; index++) begin
      low = minimum(low, maximum(line_v0_v[index], floor_v0_v[index]));
      high = maximum(high, input_voltage(itotal, line_v0_v[index], line_rin_ohm[index], floor_v0_v[index],
                                         floor_rin_ohm[index]));
    end

    for (int step = 0; step < BISECTION_STEPS; step++) begin
      middle = 0.5 * (low + high);
      if (node_current(middle) < itotal) low = middle;
      else high = middle;
    end
    vin = high;
  end

endmodule
