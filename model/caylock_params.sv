// -----------------------------------------------------------------------------
// caylock_params.sv    parameter file reader of the loop model
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

package caylock_params;

  // simulator time unit, in seconds
  localparam real NS = 1.0e-9;

  function automatic string path();
    string name;
    if (!$value$plusargs("params=%s", name))
      $fatal(1, "caylock_model: no parameter file, give +params=PATH");
    return name;
  endfunction

  function automatic int open_file(input string name);
    int fd;
    fd = $fopen(name, "r");
    if (fd == 0)
      $fatal(1, "caylock_model: cannot read the parameter file %s", name);
    return fd;
  endfunction

  // One value: the line "NAME VALUE"
  function automatic real value(input string name);
    string file, line, key;
    int fd, fields;
    real number;
    file = path();
    fd = open_file(file);
    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%s %g", key, number);
      if (fields >= 1 && key == name) begin
        $fclose(fd);
        if (fields != 2)
          $fatal(1, "caylock_model: %s holds no number for %s", file, name);
        return number;
      end
    end
    $fclose(fd);
    $fatal(1, "caylock_model: %s lacks %s", file, name);
    return 0.0;
  endfunction

  // Table rows: "NAME A B C D", returned one at a time by index
  function automatic int rows(input string name);
    string line, key;
    int fd, count;
    fd = open_file(path());
    count = 0;
    while ($fgets(line, fd))
      if ($sscanf(line, "%s", key) == 1 && key == name)
        count++;
    $fclose(fd);
    return count;
  endfunction

  function automatic bit has(input string name);
    return rows(name) > 0;
  endfunction

  task automatic row(input string name, input int index, input int width,
                     output real a, output real b, output real c, output real d);
    string file, line, key;
    int fd, count, fields;
    file = path();
    fd = open_file(file);
    count = 0;
    a = 0.0; b = 0.0; c = 0.0; d = 0.0;
    while ($fgets(line, fd)) begin
      fields = $sscanf(line, "%s %g %g %g %g", key, a, b, c, d);
      if (fields >= 1 && key == name) begin
        if (count == index) begin
          $fclose(fd);
          if (fields != width + 1)
            $fatal(1, "caylock_model: row %0d of %s in %s has %0d numbers, not %0d",
                   index, name, file, fields - 1, width);
          return;
        end
        count++;
      end
    end
    $fclose(fd);
    $fatal(1, "caylock_model: %s has no row %0d of %s", file, index, name);
  endtask

endpackage
