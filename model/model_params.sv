// Fitted parameters of the loop model, read from the bench's parameter file at run time
package model_params;

  localparam int MAX_POINTS = 128;

  // divided edges
  localparam int DIV32_RISE = 0;
  localparam int DIV128_RISE = 1;
  localparam int DIV128_FALL = 2;

  real entries[string][int];
  string path;
  real fit_temp[3];

  // strict field checks
  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit name_ok(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++) begin
      byte c = text.getc(i);
      if (!(is_digit(c) || (c >= "a" && c <= "z") || c == "_")) return 0;
    end
    return 1;
  endfunction

  function automatic bit index_ok(string text);
    if (text.len() == 0 || text.len() > 6) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text.getc(i))) return 0;
    return 1;
  endfunction

  // [+-] digits [. digits] [e [+-] digits], with digits on at least one side of the point
  function automatic bit value_ok(string text);
    int i = 0;
    int mantissa = 0;
    int exponent = 0;
    if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
    while (i < text.len() && is_digit(text.getc(i))) begin i++; mantissa++; end
    if (i < text.len() && text.getc(i) == ".") begin
      i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; mantissa++; end
    end
    if (mantissa == 0) return 0;
    if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
      i++;
      if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic void fail(int line_number, string line, string why);
    $fatal(1, "model parameters: %s line %0d (%s): %s", path, line_number, line, why);
  endfunction

  function automatic void load(string file);
    int fd;
    int line_number = 0;
    string line;
    path = file;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", file);
    while ($fgets(line, fd) != 0) begin
      string fields[$];
      string field = "";
      int index;
      real value;
      line_number++;

      // split on single spaces, with the line end removed
      while (line.len() > 0 && (line.getc(line.len() - 1) == "\n" || line.getc(line.len() - 1) == "\r"))
        line = line.substr(0, line.len() - 2);
      for (int i = 0; i <= line.len(); i++) begin
        if (i == line.len() || line.getc(i) == " ") begin
          fields.push_back(field);
          field = "";
        end else begin
          field = {field, string'(line.getc(i))};
        end
      end

      if (line.len() == 0) fail(line_number, line, "blank line");
      if (fields.size() != 3) fail(line_number, line, "expected 'name index value'");
      if (!name_ok(fields[0])) fail(line_number, line, "name must be [a-z0-9_]");
      if (!index_ok(fields[1])) fail(line_number, line, "index must be a non-negative integer");
      if (!value_ok(fields[2])) fail(line_number, line, "value is not a number");
      index = fields[1].atoi();
      value = fields[2].atoreal();
      if (entries.exists(fields[0]) && entries[fields[0]].exists(index))
        fail(line_number, line, "entry given twice");
      entries[fields[0]][index] = value;
    end
    $fclose(fd);
    if (line_number == 0) $fatal(1, "model parameters: %s is empty", file);
    for (int i = 0; i < 3; i++) fit_temp[i] = value("temp", i);
    if (size("temp") != 3 || fit_temp[0] > fit_temp[1] || fit_temp[1] > fit_temp[2])
      $fatal(1, "model parameters: %s must give three ascending temperatures", path);
  endfunction

  // access
  function automatic real value(string name, int index = 0);
    if (!entries.exists(name) || !entries[name].exists(index))
      $fatal(1, "model parameters: %s has no entry %s %0d", path, name, index);
    return entries[name][index];
  endfunction

  function automatic int size(string name);
    if (!entries.exists(name)) $fatal(1, "model parameters: %s has no table %s", path, name);
    for (int i = 0; i < entries[name].num(); i++)
      if (!entries[name].exists(i)) $fatal(1, "model parameters: %s table %s misses index %0d", path, name, i);
    return entries[name].num();
  endfunction

  function automatic string at_temp(string name, int point);
    return $sformatf("%s_t%0d", name, point);
  endfunction

  // Table values are linear in temperature between the three fit temperatures and held beyond them.
  // Repeated temperatures (a fit at one temperature) fall back on the middle point.
  function automatic real temp_weight(real temp, int point);
    real t0 = fit_temp[0];
    real t1 = fit_temp[1];
    real t2 = fit_temp[2];
    real share;
    if (temp <= t0) return (t0 == t1) ? real'(point == 1) : real'(point == 0);
    if (temp >= t2) return (t1 == t2) ? real'(point == 1) : real'(point == 2);
    if (temp < t1) begin
      share = (temp - t0) / (t1 - t0);
      return point == 0 ? 1.0 - share : (point == 1 ? share : 0.0);
    end
    share = (temp - t1) / (t2 - t1);
    return point == 1 ? 1.0 - share : (point == 2 ? share : 0.0);
  endfunction

  // Pump output compliance: the current falls linearly to zero over the last HEADROOM volts
  // before the rail it drives towards. The fits do not reach the rails, so this is assumed.
  localparam real HEADROOM = 0.2;

  function automatic real compliance(real current, real vtune, real vdd);
    real room = current > 0 ? vdd - vtune : vtune;
    if (room >= HEADROOM) return current;
    if (room <= 0.0) return 0.0;
    return current * room / HEADROOM;
  endfunction

endpackage
