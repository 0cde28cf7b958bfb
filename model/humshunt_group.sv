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
  real shunt_offset_a[N];
  real shunt_sqrt_a[N];
  real pass_fraction[N];
  real iq_a[N];
  real demand[N];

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
      .floor_rin_ohm(floor_rin_ohm[member]),
      .shunt_offset_a(shunt_offset_a[member]),
      .shunt_sqrt_a(shunt_sqrt_a[member]),
      .pass_fraction(pass_fraction[member]),
      .iq_a(iq_a[member]),
      .demand(demand[member])
    );
  end

  function automatic real node_current(real voltage);
    real total = 0.0;
    for (int index = 0; index < N; index++)
      total += input_current(voltage, line_v0_v[index], line_rin_ohm[index], floor_v0_v[index],
                             floor_rin_ohm[index], shunt_offset_a[index], shunt_sqrt_a[index],
                             pass_fraction[index], iq_a[index], demand[index]);
    return total;
  endfunction


  always @* begin : node
    real low;
    real high;
    real middle;

    // each instance's own Vin at no current and with all of itotal
    for (int index = 0; index < N; index++) begin
      real onset;
      real alone;
      onset = input_voltage(0.0, line_v0_v[index], line_rin_ohm[index], floor_v0_v[index], floor_rin_ohm[index],
                            shunt_offset_a[index], shunt_sqrt_a[index], pass_fraction[index], iq_a[index],
                            demand[index]);
      alone = input_voltage(itotal, line_v0_v[index], line_rin_ohm[index], floor_v0_v[index], floor_rin_ohm[index],
                            shunt_offset_a[index], shunt_sqrt_a[index], pass_fraction[index], iq_a[index],
                            demand[index]);
      low = (index == 0) ? onset : minimum(low, onset);
      high = (index == 0) ? alone : maximum(high, alone);
    end

    for (int step = 0; step < BISECTION_STEPS; step++) begin
      middle = 0.5 * (low + high);
      if (node_current(middle) < itotal) low = middle;
      else high = middle;
    end
    vin = high;
  end

endmodule
