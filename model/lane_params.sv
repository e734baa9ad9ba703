// ---------------------------------------------------------------------------
// lane_params.sv : parameter folder reader and seeded random streams
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

package lane_params;

  localparam int  STEPS_PER_UI = 16;
  localparam real PI           = 3.14159265358979323846;

  string folder = "";
  string names[$];
  real   values[$];
  bit    loaded = 1'b0;
  real   column[$];
  string tokens[$];

  // -------------------------------------------------------------------------
  // Text helpers
  // -------------------------------------------------------------------------
  function automatic string strip_comment(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  function automatic void split(string line);
    string word;
    byte   c;
    word = "";
    tokens.delete();
    for (int i = 0; i < line.len(); i++) begin
      c = line[i];
      if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
        if (word != "") tokens.push_back(word);
        word = "";
      end else begin
        word = {word, string'(c)};
      end
    end
    if (word != "") tokens.push_back(word);
  endfunction

  function automatic bit is_number(string text);
    bit  digit;
    byte c;
    real number;
    digit = 1'b0;
    if (text.len() == 0) return 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      c = text[i];
      if (c >= "0" && c <= "9") digit = 1'b1;
      else if (c != "." && c != "e" && c != "E" && c != "+" && c != "-") return 1'b0;
    end
    return digit && ($sscanf(text, "%g", number) == 1);
  endfunction

  function automatic real to_real(string text);
    real number;
    void'($sscanf(text, "%g", number));
    return number;
  endfunction

  // -------------------------------------------------------------------------
  // model.params
  // -------------------------------------------------------------------------
  function automatic string dir();
    if (folder == "" && !$value$plusargs("params=%s", folder))
      $fatal(1, "lane_model: +params=DIR is not given");
    return folder;
  endfunction

  function automatic void load();
    string path, line;
    int    fd, number;
    path = {dir(), "/model.params"};
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lane_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      split(strip_comment(line));
      if (tokens.size() == 0) continue;
      if (tokens.size() != 2 || !is_number(tokens[1]))
        $fatal(1, "lane_model: %s line %0d is not 'name value': %s", path, number, line);
      foreach (names[i])
        if (names[i] == tokens[0]) $fatal(1, "lane_model: %s names %s twice", path, tokens[0]);
      names.push_back(tokens[0]);
      values.push_back(to_real(tokens[1]));
    end
    $fclose(fd);
    loaded = 1'b1;
  endfunction

  function automatic real value(string name);
    if (!loaded) load();
    foreach (names[i])
      if (names[i] == name) return values[i];
    $fatal(1, "lane_model: %s/model.params has no %s", dir(), name);
    return 0.0;
  endfunction

  function automatic real positive(string name);
    real number = value(name);
    if (!(number > 0.0)) $fatal(1, "lane_model: %s must be positive, got %g", name, number);
    return number;
  endfunction

  function automatic real step_s();
    return positive("ui_s") / STEPS_PER_UI;
  endfunction

  // -------------------------------------------------------------------------
  // Numeric files (one row of numbers a line)
  // -------------------------------------------------------------------------
  function automatic int read_columns(string name, int columns);
    string path, line;
    int    fd, rows, number;
    path = {dir(), "/", name};
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lane_model: cannot open %s", path);
    column.delete();
    rows = 0;
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      split(strip_comment(line));
      if (tokens.size() == 0) continue;
      if (tokens.size() != columns)
        $fatal(1, "lane_model: %s line %0d needs %0d numbers: %s", path, number, columns, line);
      for (int i = 0; i < columns; i++) begin
        if (!is_number(tokens[i]))
          $fatal(1, "lane_model: %s line %0d is not numeric: %s", path, number, line);
        column.push_back(to_real(tokens[i]));
      end
      rows++;
    end
    $fclose(fd);
    if (rows < 2) $fatal(1, "lane_model: %s holds fewer than two rows", path);
    return rows;
  endfunction

  // -------------------------------------------------------------------------
  // Random streams (xorshift64*, Box-Muller)
  // -------------------------------------------------------------------------
  function automatic longint unsigned seed_stream(int salt);
    longint unsigned z;
    int seed = 1;
    void'($value$plusargs("seed=%d", seed));
    z = longint'(seed) * 64'h9E3779B97F4A7C15 + longint'(salt) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (z == 0) ? 64'h1 : z;
  endfunction

  function automatic longint unsigned advance(longint unsigned x);
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    return x;
  endfunction

  function automatic real uniform(longint unsigned x);
    longint unsigned scrambled = x * 64'h2545F4914F6CDD1D;
    return (real'(scrambled >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(real u1, real u2);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

endpackage
