// A ramp of input current into N Humshunt instances on one vin node, one line of +out=FILE a step
module tb_group #(
  parameter int N = 2
);
  import humshunt_common::*;

  real itotal;
  real vref[N];
  real iload[N];
  real vin;
  real iin[N];
  real vout[N];
  int unused_state[N];

  humshunt_group #(
    .N(N)
  ) group (
    .itotal(itotal),
    .vref(vref),
    .iload(iload),
    .vin(vin),
    .iin(iin),
    .vout(vout),
    .state(unused_state)
  );

  function automatic real real_plusarg(string name, real default_value);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if (number_status(text) != NUMBER_OK) $fatal(1, "tb_group: +%s=%s is not a number", name, text);
    return number_value(text);
  endfunction

  initial begin : run
    string out_file;
    string line;
    int out;
    int steps;
    real imax;

    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "tb_group: give +out=FILE");
    imax = real_plusarg("imax", 6e-3);
    steps = 121;
    void'($value$plusargs("steps=%d", steps));
    if (steps < 2) $fatal(1, "tb_group: +steps= must be 2 or more");
    for (int index = 0; index < N; index++) begin
      vref[index] = real_plusarg($sformatf("vref%0d", index), 0.9);
      iload[index] = real_plusarg($sformatf("iload%0d", index), 0.0);
    end
    out = $fopen(out_file, "w");
    if (out == 0) $fatal(1, "tb_group: cannot write %s", out_file);

    for (int step = 0; step < steps; step++) begin
      itotal = imax * step / (steps - 1);
      #1;
      line = $sformatf("%.12e %.12e", itotal, vin);
      for (int index = 0; index < N; index++) line = {line, $sformatf(" %.12e", iin[index])};
      for (int index = 0; index < N; index++) line = {line, $sformatf(" %.12e", vout[index])};
      $fdisplay(out, "%s", line);
    end

    $fclose(out);
    $finish;
  end

endmodule
