`timescale 1ns/1ps
// Text fields of model input files

package botaq_text_pkg;

  // Compare with character codes, because Icarus reads "\r" as r
  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Drop a comment from # to the end of the line
  // Icarus crashes on a return inside a loop, so loops here only set results.
  function automatic string strip_comment(input string line);
    int length;
    length = line.len();
    for (int index = line.len() - 1; index >= 0; index--)
      if (line[index] == "#")
        length = index;
    return line.substr(0, length - 1);
  endfunction

  // Count the whitespace-separated fields of a line
  // $sscanf returns -1 in Verilator on a line shorter than its format, so the
  // fields are found here instead.
  function automatic int field_count(input string line);
    int count;
    bit in_field;
    count = 0;
    in_field = 1'b0;
    for (int index = 0; index < line.len(); index++) begin
      if (!is_space(line[index]) && !in_field)
        count++;
      in_field = !is_space(line[index]);
    end
    return count;
  endfunction

  // Return field number wanted, counted from 0
  function automatic string field(input string line, input int wanted);
    string result;
    int    count;
    int    start;
    bit    space;
    result = "";
    count = 0;
    start = -1;
    for (int index = 0; index <= line.len(); index++) begin
      space = index == line.len() || is_space(line[index]);
      if (!space && start < 0)
        start = index;
      if (space && start >= 0) begin
        if (count == wanted)
          result = line.substr(start, index - 1);
        count++;
        start = -1;
      end
    end
    return result;
  endfunction

  // Accept [sign] digits [. digits] [e [sign] digits] with a digit in the mantissa
  function automatic bit is_number(input string text);
    int index;
    int digits;
    index = 0;
    digits = 0;
    if (index < text.len() && (text[index] == "+" || text[index] == "-"))
      index++;
    while (index < text.len() && is_digit(text[index])) begin
      index++;
      digits++;
    end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "+" || text[index] == "-"))
        index++;
      digits = 0;
      while (index < text.len() && is_digit(text[index])) begin
        index++;
        digits++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return index == text.len();
  endfunction

  // Accept up to 18 decimal digits, which fit a 64-bit word
  function automatic bit is_whole(input string text);
    bit whole;
    whole = text.len() > 0 && text.len() <= 18;
    for (int index = 0; index < text.len(); index++)
      if (!is_digit(text[index]))
        whole = 1'b0;
    return whole;
  endfunction

  function automatic longint unsigned whole_value(input string text);
    longint unsigned value;
    byte digit;
    value = 0;
    for (int index = 0; index < text.len(); index++) begin
      digit = text[index] - 8'd48;
      value = value * 10 + 64'(digit);
    end
    return value;
  endfunction

endpackage
