`timescale 1ns/1ps
// Model parameter file

module botaq_params;

  import botaq_text_pkg::*;

  localparam int CAPACITY = 64;

  string path = "";
  int    count = 0;
  string names [CAPACITY];
  string texts [CAPACITY];
  int    lines [CAPACITY];
  bit    taken [CAPACITY];

  function automatic int find(input string name);
    int found;
    found = -1;
    for (int entry = 0; entry < count; entry++)
      if (found < 0 && names[entry] == name)
        found = entry;
    return found;
  endfunction

  // Check one line and store its name and value
  function void add_entry(input string file, input int line_number, input string line);
    string name;
    string text;
    int    earlier;
    if (field_count(line) != 2)
      $fatal(1, "%s:%0d: expected a name and a value, found %0d fields", file, line_number,
             field_count(line));
    name = field(line, 0);
    text = field(line, 1);
    if (!is_number(text))
      $fatal(1, "%s:%0d: value of %s is not a number: %s", file, line_number, name, text);
    earlier = find(name);
    if (earlier >= 0)
      $fatal(1, "%s:%0d: %s is set again, first on line %0d", file, line_number, name,
             lines[earlier]);
    if (count == CAPACITY)
      $fatal(1, "%s:%0d: more than %0d parameters", file, line_number, CAPACITY);
    names[count] = name;
    texts[count] = text;
    lines[count] = line_number;
    taken[count] = 1'b0;
    count++;
  endfunction

  // Read every name and value of a file
  // Blank lines are skipped without continue, which makes Icarus repeat $fgets
  // on the closed file.
  task automatic load(input string file);
    int    fd;
    int    line_number;
    string line;
    path = file;
    count = 0;
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "%s: cannot open the parameter file", file);
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      line = strip_comment(line);
      if (field_count(line) > 0)
        add_entry(file, line_number, line);
    end
    $fclose(fd);
  endtask

  function automatic int take_entry(input string name);
    int entry;
    entry = find(name);
    if (entry < 0)
      $fatal(1, "%s: parameter %s is missing", path, name);
    taken[entry] = 1'b1;
    return entry;
  endfunction

  // Return a value and mark it used
  function automatic real take(input string name);
    string text;
    text = texts[take_entry(name)];
    return text.atoreal();
  endfunction

  function automatic longint unsigned take_whole(input string name);
    int    entry;
    string text;
    entry = take_entry(name);
    text = texts[entry];
    if (!is_whole(text))
      $fatal(1, "%s:%0d: %s must be a whole number, found %s", path, lines[entry], name, text);
    return whole_value(text);
  endfunction

  // Reject every name that no block took
  function void finish();
    for (int entry = 0; entry < count; entry++)
      if (!taken[entry])
        $fatal(1, "%s:%0d: unknown parameter %s", path, lines[entry], names[entry]);
  endfunction

endmodule
