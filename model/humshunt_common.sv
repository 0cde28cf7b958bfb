// State codes, the input characteristic and the text parsing shared by the Humshunt model and its testbenches
// Icarus wants a package compiled ahead of its users, and this file name sorts first in model/*.sv
package humshunt_common;

  localparam int STATE_OFF = 0;
  localparam int STATE_LINE = 1;
  localparam int STATE_FLOOR = 2;
  localparam int STATE_LDO = 3;

  localparam int NUMBER_OK = 0;
  localparam int NUMBER_GARBLED = 1;
  localparam int NUMBER_NOT_FINITE = 2;

  function automatic string state_name(int state);
    case (state)
      STATE_OFF: return "OFF";
      STATE_LINE: return "LINE";
      STATE_FLOOR: return "FLOOR";
      STATE_LDO: return "LDO";
      default: return "UNKNOWN";
    endcase
  endfunction

  function automatic real minimum(real a, real b);
    return (a < b) ? a : b;
  endfunction

  function automatic real maximum(real a, real b);
    return (a > b) ? a : b;
  endfunction

  // Input characteristic of one instance
  // A3 holds M4's current with S a little above R, and R_S adds that offset's current to M5 and so, times
  // k + 1, to the input. The offset grows as M4's current falls; under SHUNT_LEAST M4 is nearly off, the lift
  // takes over, and the offset is held at its value there.
  localparam real SHUNT_LEAST = 0.2e-3;
  localparam int SHUNT_STEPS = 40;

  function automatic real shunt_current(real iin, real shunt_offset_a, real shunt_sqrt_a, real pass_fraction,
                                        real iq_a, real demand);
    real m4 = maximum(pass_fraction * maximum(0.0, iin - iq_a) - demand, SHUNT_LEAST);
    return shunt_offset_a + shunt_sqrt_a * $sqrt(1.0e-3 / m4);
  endfunction

  // The line's current at vin: Iin = (vin - line_v0_v)/line_rin_ohm + shunt_current(Iin), by fixed-point
  // steps. They contract while the shunt term moves less than Iin does, which humshunt_model checks.
  function automatic real line_current(real vin, real line_v0_v, real line_rin_ohm, real shunt_offset_a,
                                       real shunt_sqrt_a, real pass_fraction, real iq_a, real demand);
    real base = (vin - line_v0_v) / line_rin_ohm;
    real current = base;
    for (int step = 0; step < SHUNT_STEPS; step++)
      current = base + shunt_current(current, shunt_offset_a, shunt_sqrt_a, pass_fraction, iq_a, demand);
    return current;
  endfunction

  function automatic real input_current(real vin, real line_v0_v, real line_rin_ohm, real floor_v0_v,
                                        real floor_rin_ohm, real shunt_offset_a, real shunt_sqrt_a,
                                        real pass_fraction, real iq_a, real demand);
    return maximum(0.0, minimum(line_current(vin, line_v0_v, line_rin_ohm, shunt_offset_a, shunt_sqrt_a,
                                             pass_fraction, iq_a, demand),
                                (vin - floor_v0_v) / floor_rin_ohm));
  endfunction

  function automatic real input_voltage(real iin, real line_v0_v, real line_rin_ohm, real floor_v0_v,
                                        real floor_rin_ohm, real shunt_offset_a, real shunt_sqrt_a,
                                        real pass_fraction, real iq_a, real demand);
    real shunt = shunt_current(iin, shunt_offset_a, shunt_sqrt_a, pass_fraction, iq_a, demand);
    return maximum(line_v0_v + line_rin_ohm * (iin - shunt), floor_v0_v + floor_rin_ohm * iin);
  endfunction

  // Text
  // Icarus takes "\r" as a plain r, so the white space is given by code
  function automatic bit is_space(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic int word_count(string text);
    int count = 0;
    for (int position = 0; position < text.len(); position++)
      if (!is_space(text[position]) && (position == 0 || is_space(text[position - 1]))) count++;
    return count;
  endfunction

  function automatic string word(string text, int index);
    int count = 0;
    int first = 0;
    for (int position = 0; position <= text.len(); position++) begin
      if (position == text.len() || is_space(text[position])) begin
        if (position > first) begin
          if (count == index) return text.substr(first, position - 1);
          count++;
        end
        first = position + 1;
      end
    end
    return "";
  endfunction

  // An exponent field of all ones is an infinity or a NaN
  function automatic bit is_finite(real value);
    return (($realtobits(value) >> 52) & 64'h7ff) != 64'h7ff;
  endfunction

  // Case-insensitive match against a lowercase word
  function automatic bit same_word(string text, string lowercase);
    if (text.len() != lowercase.len()) return 1'b0;
    for (int position = 0; position < text.len(); position++)
      if ((text[position] | 8'h20) != lowercase[position]) return 1'b0;
    return 1'b1;
  endfunction

  // A decimal number as in 787.2, -0.5, .5 or 1.2e-4 and nothing else. We check the grammar ourselves
  // because the two simulators' $sscanf disagree on trailing garbage and on what they return.
  function automatic int number_status(string text);
    int position = 0;
    int digits = 0;
    string unsigned_text;
    if (text.len() > 0 && (text[0] == "+" || text[0] == "-")) position++;
    unsigned_text = text.substr(position, text.len() - 1);
    if (same_word(unsigned_text, "inf") || same_word(unsigned_text, "infinity") || same_word(unsigned_text, "nan"))
      return NUMBER_NOT_FINITE;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return NUMBER_GARBLED;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      if (position == text.len() || !is_digit(text[position])) return NUMBER_GARBLED;
      while (position < text.len() && is_digit(text[position])) position++;
    end
    if (position != text.len()) return NUMBER_GARBLED;
    return is_finite(number_value(text)) ? NUMBER_OK : NUMBER_NOT_FINITE;
  endfunction

  // Only for text that number_status has passed
  function automatic real number_value(string text);
    real value = 0.0;
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

endpackage
