// ==============================================================================
// alars_model_pkg.sv    chain model parameters and table lookup
// ==============================================================================

package alars_model_pkg;

  // ----------------------------------------------------------------------------
  // Sizes and table numbers
  // ----------------------------------------------------------------------------
  localparam int LADDER_SIZE  = 1024;
  localparam int MAX_POINTS   = 1024;
  localparam int MAX_FIELDS   = 8;
  localparam int NORMAL_SCALE = 1_000_000;

  localparam int SUB   = 0;
  localparam int BUF   = 1;
  localparam int HOLD  = 2;
  localparam int CMP   = 3;
  localparam int TABLES = 4;

  localparam int RESIDUAL = 0;
  localparam int PEDESTAL = 1;

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------
  real lsb;
  real sub_cal;
  real droop;
  real noise_sub;
  real noise_ktc;
  real noise_buffer;
  real noise_ladder;
  real noise_comparator;

  real table_x [TABLES][MAX_POINTS];
  real table_y [TABLES][2][MAX_POINTS];
  int  table_points [TABLES];
  real ladder_vdac [LADDER_SIZE];

  // ----------------------------------------------------------------------------
  // Run options
  // ----------------------------------------------------------------------------
  int seed        = 1;
  bit noise_on    = 1'b1;
  bit ideal_front = 1'b0;
  bit ready       = 1'b0;

  // ----------------------------------------------------------------------------
  // Lookup
  // ----------------------------------------------------------------------------
  // Linear between points, flat beyond the end points
  function automatic real lookup(input int table_id, input int column, input real x);
    int  low;
    int  high;
    int  middle;
    real fraction;
    low  = 0;
    high = table_points[table_id] - 1;
    if (x <= table_x[table_id][low])  return table_y[table_id][column][low];
    if (x >= table_x[table_id][high]) return table_y[table_id][column][high];
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (x < table_x[table_id][middle]) high = middle;
      else                            low  = middle;
    end
    fraction = (x - table_x[table_id][low]) / (table_x[table_id][high] - table_x[table_id][low]);
    return table_y[table_id][column][low]
         + fraction * (table_y[table_id][column][high] - table_y[table_id][column][low]);
  endfunction

  // Separate noise streams from one seed
  function automatic int stream_seed(input int stream);
    bit [31:0] value;
    value = seed ^ (32'h9e3779b9 * (stream + 1));
    value = value ^ (value >> 16);
    value = value * 32'h7feb352d;
    value = value ^ (value >> 15);
    value = value * 32'h846ca68b;
    value = value ^ (value >> 16);
    return int'(value);
  endfunction

  // ----------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------
  localparam int KEY_LSB              = 0;
  localparam int KEY_SUB_CAL          = 1;
  localparam int KEY_DROOP            = 2;
  localparam int KEY_NOISE_SUB        = 3;
  localparam int KEY_NOISE_KTC        = 4;
  localparam int KEY_NOISE_BUFFER     = 5;
  localparam int KEY_NOISE_LADDER     = 6;
  localparam int KEY_NOISE_COMPARATOR = 7;
  localparam int KEY_SUB              = 8;
  localparam int KEY_BUF              = 9;
  localparam int KEY_HOLD             = 10;
  localparam int KEY_CMP              = 11;
  localparam int KEY_LADDER           = 12;
  localparam int KEYS                 = 13;

  function automatic string key_name(input int key);
    case (key)
      KEY_LSB:              return "lsb";
      KEY_SUB_CAL:          return "sub_cal";
      KEY_DROOP:            return "droop";
      KEY_NOISE_SUB:        return "noise_sub";
      KEY_NOISE_KTC:        return "noise_ktc";
      KEY_NOISE_BUFFER:     return "noise_buffer";
      KEY_NOISE_LADDER:     return "noise_ladder";
      KEY_NOISE_COMPARATOR: return "noise_comparator";
      KEY_SUB:              return "sub";
      KEY_BUF:              return "buf";
      KEY_HOLD:             return "hold";
      KEY_CMP:              return "cmp";
      default:              return "ladder";
    endcase
  endfunction

  // Numbers on a line, key excluded
  function automatic int key_fields(input int key);
    case (key)
      KEY_SUB, KEY_BUF, KEY_CMP, KEY_LADDER: return 2;
      KEY_HOLD:                              return 3;
      default:                               return 1;
    endcase
  endfunction

  function automatic int key_table(input int key);
    case (key)
      KEY_SUB:  return SUB;
      KEY_BUF:  return BUF;
      KEY_HOLD: return HOLD;
      KEY_CMP:  return CMP;
      default:  return -1;
    endcase
  endfunction

  function automatic bit is_noise(input int key);
    return key >= KEY_NOISE_SUB && key <= KEY_NOISE_COMPARATOR;
  endfunction

  function automatic int key_index(input string name);
    for (int key = 0; key < KEYS; key++)
      if (name == key_name(key)) return key;
    return -1;
  endfunction

  function automatic bit is_blank(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  task automatic load(input string path);
    int    file;
    int    line_number;
    int    count;
    int    key;
    int    table_id;
    int    start;
    int    seen [KEYS];
    string line;
    string name;
    string rest;
    string token;
    real   number;
    real   value [MAX_FIELDS];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "parameter file %s cannot be read", path);

    for (int k = 0; k < KEYS; k++)   seen[k] = 0;
    for (int t = 0; t < TABLES; t++) table_points[t] = 0;
    line_number = 0;

    while ($fgets(line, file) > 0) begin
      line_number++;

      // Split on blanks, key first
      count = 0;
      start = -1;
      for (int c = 0; c <= line.len(); c++) begin
        if (c == line.len() || is_blank(line[c])) begin
          if (start >= 0) begin
            token = line.substr(start, c - 1);
            if (count == 0) begin
              name = token;
            end else if (count <= MAX_FIELDS) begin
              if ($sscanf(token, "%f%s", number, rest) != 1)
                $fatal(1, "%s line %0d: '%s' is not a number", path, line_number, token);
              value[count - 1] = number;
            end
            count++;
            start = -1;
          end
        end else if (start < 0) begin
          start = c;
        end
      end
      if (count == 0) $fatal(1, "%s line %0d: blank line", path, line_number);

      key = key_index(name);
      if (key < 0) $fatal(1, "%s line %0d: unknown key '%s'", path, line_number, name);
      if (count - 1 != key_fields(key))
        $fatal(1, "%s line %0d: %s takes %0d numbers, found %0d",
               path, line_number, name, key_fields(key), count - 1);
      seen[key]++;

      // Scalars
      if (key_fields(key) == 1 && seen[key] > 1)
        $fatal(1, "%s line %0d: %s given twice", path, line_number, name);
      case (key)
        KEY_LSB:              lsb              = value[0];
        KEY_SUB_CAL:          sub_cal          = value[0];
        KEY_DROOP:            droop            = value[0];
        KEY_NOISE_SUB:        noise_sub        = value[0];
        KEY_NOISE_KTC:        noise_ktc        = value[0];
        KEY_NOISE_BUFFER:     noise_buffer     = value[0];
        KEY_NOISE_LADDER:     noise_ladder     = value[0];
        KEY_NOISE_COMPARATOR: noise_comparator = value[0];
        default: ;
      endcase
      if (is_noise(key) && value[0] < 0.0)
        $fatal(1, "%s line %0d: %s is negative", path, line_number, name);

      // Ladder, one line a register in order
      if (key == KEY_LADDER) begin
        if (seen[key] > LADDER_SIZE)
          $fatal(1, "%s line %0d: ladder has more than %0d lines", path, line_number, LADDER_SIZE);
        if (value[0] != real'(seen[key] - 1))
          $fatal(1, "%s line %0d: ladder register %g out of order, expected %0d",
                 path, line_number, value[0], seen[key] - 1);
        ladder_vdac[seen[key] - 1] = value[1];
      end

      // Transfer tables, strictly ascending in their first column
      table_id = key_table(key);
      if (table_id >= 0) begin
        if (table_points[table_id] == MAX_POINTS)
          $fatal(1, "%s line %0d: %s has more than %0d points", path, line_number, name, MAX_POINTS);
        if (table_points[table_id] > 0 && value[0] <= table_x[table_id][table_points[table_id] - 1])
          $fatal(1, "%s line %0d: %s out of order at %g", path, line_number, name, value[0]);
        table_x[table_id][table_points[table_id]] = value[0];
        for (int column = 0; column < key_fields(key) - 1; column++)
          table_y[table_id][column][table_points[table_id]] = value[column + 1];
        table_points[table_id]++;
      end
    end
    $fclose(file);

    // Completeness
    for (int k = 0; k < KEYS; k++)
      if (seen[k] == 0) $fatal(1, "%s: %s missing", path, key_name(k));
    if (table_points[SUB] < 2) $fatal(1, "%s: sub needs at least 2 lines", path);
    if (seen[KEY_LADDER] != LADDER_SIZE)
      $fatal(1, "%s: ladder has %0d lines, expected %0d", path, seen[KEY_LADDER], LADDER_SIZE);
    if (lsb <= 0.0) $fatal(1, "%s: lsb %g is not positive", path, lsb);
  endtask

endpackage
