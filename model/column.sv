// Real-number model of one column: sample switch, hold node, trim and line buffer.
`timescale 1ns/1ps

module column #(
    parameter real SOURCE_OHMS = 1000.0  // video source
) (
    input  real        video,
    input  logic       clk,
    input  logic       track,
    input  logic       double,
    input  logic [3:0] trim,
    input  logic       neighbour_clk,    // right-hand column's strobe
    input  real        neighbour_start,  // its hold node before it samples, V
    output real        line
);

  localparam real STEP_NS = 0.5;
  localparam real DT = STEP_NS * 1e-9;  // s
  localparam integer ROWS = 64;

  // TABLES
  localparam integer RON = 0, OFFSET = 1, TURNOFF = 2, KICK = 3, PEDESTAL = 4;  // PEDESTAL + code
  localparam integer TABLES = PEDESTAL + 16;

  real    table_x [0:TABLES-1][0:ROWS-1];
  real    table_y [0:TABLES-1][0:ROWS-1];
  integer rows    [0:TABLES-1];

  // SCALARS
  localparam integer C_HOLD = 0, SMP_DELAY = 1, SMP_WIDTH = 2, FEEDTHROUGH = 3, SLEW_RISE = 4,
                     SLEW_FALL = 5, TAU_LINE = 6, DOUBLE_SMP_DELAY = 7, DOUBLE_SMP_WIDTH = 8, SCALARS = 9;
  localparam integer REQUIRED = 7;  // the double-mode pulse is needed only with the double pin high

  real scalar [0:SCALARS-1];
  bit  given  [0:SCALARS-1];
  real c_hold, smp_delay, smp_width, feedthrough, slew_rise, slew_fall, tau_line;
  real double_smp_delay, double_smp_width;

  // PARAMETER FILE
  string path;
  string words [0:7];
  integer word_count, line_number;

  // Icarus 12 mishandles a string case inside a function, so keywords go through if chains.
  function automatic integer scalar_index(input string keyword);
    if (keyword == "c_hold") return C_HOLD;
    if (keyword == "smp_delay") return SMP_DELAY;
    if (keyword == "smp_width") return SMP_WIDTH;
    if (keyword == "feedthrough") return FEEDTHROUGH;
    if (keyword == "slew_rise") return SLEW_RISE;
    if (keyword == "slew_fall") return SLEW_FALL;
    if (keyword == "tau_line") return TAU_LINE;
    if (keyword == "double_smp_delay") return DOUBLE_SMP_DELAY;
    if (keyword == "double_smp_width") return DOUBLE_SMP_WIDTH;
    return -1;
  endfunction

  function automatic string scalar_name(input integer index);
    case (index)
      C_HOLD: return "c_hold";
      SMP_DELAY: return "smp_delay";
      SMP_WIDTH: return "smp_width";
      FEEDTHROUGH: return "feedthrough";
      SLEW_RISE: return "slew_rise";
      SLEW_FALL: return "slew_fall";
      TAU_LINE: return "tau_line";
      DOUBLE_SMP_DELAY: return "double_smp_delay";
      default: return "double_smp_width";
    endcase
  endfunction

  task automatic split(input string text);
    integer i, first, stop;
    byte character;
    word_count = 0;
    first = -1;
    stop = 0;
    while (stop < text.len() && text[stop] != "#") stop++;
    for (i = 0; i <= stop; i++) begin
      character = i < stop ? text[i] : " ";
      if (character == " " || character == "\t" || character == "\n" || character == 8'd13) begin
        if (first >= 0) begin
          if (word_count == 8) $fatal(1, "%s: too many fields in '%s'", path, text);
          words[word_count] = text.substr(first, i - 1);
          word_count++;
          first = -1;
        end
      end else if (first < 0) first = i;
    end
  endtask

  function automatic real number(input string word);
    real value;
    string rest;
    if ($sscanf(word, "%f%s", value, rest) != 1 || value != value || value - value != 0.0)
      $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, word);
    return value;
  endfunction

  task automatic add_row(input integer curve, input real x, input real y);
    if (rows[curve] == ROWS) $fatal(1, "%s:%0d: more than %0d rows in one table", path, line_number, ROWS);
    table_x[curve][rows[curve]] = x;
    table_y[curve][rows[curve]] = y;
    rows[curve]++;
  endtask

  task automatic sort(input integer curve);
    integer i, j;
    real x, y;
    for (i = 1; i < rows[curve]; i++) begin
      x = table_x[curve][i];
      y = table_y[curve][i];
      for (j = i; j > 0 && table_x[curve][j-1] > x; j--) begin
        table_x[curve][j] = table_x[curve][j-1];
        table_y[curve][j] = table_y[curve][j-1];
      end
      table_x[curve][j] = x;
      table_y[curve][j] = y;
    end
    for (i = 1; i < rows[curve]; i++)
      if (table_x[curve][i] == table_x[curve][i-1])
        $fatal(1, "%s: two rows at %g in one table", path, table_x[curve][i]);
  endtask

  task automatic expect_fields(input integer count, input string text);
    if (word_count != count)
      $fatal(1, "%s:%0d: %s takes %0d fields: '%s'", path, line_number, words[0], count, text);
  endtask

  task automatic record(input string text);
    integer index, code;
    string field, rest;
    index = scalar_index(words[0]);
    if (index >= 0) begin
      expect_fields(2, text);
      if (given[index]) $fatal(1, "%s:%0d: %s given twice", path, line_number, words[0]);
      scalar[index] = number(words[1]);
      given[index] = 1;
    end else if (words[0] == "ron") begin
      expect_fields(3, text);
      add_row(RON, number(words[1]), number(words[2]));
    end else if (words[0] == "offset") begin
      expect_fields(3, text);
      add_row(OFFSET, number(words[1]), number(words[2]));
    end else if (words[0] == "step") begin
      expect_fields(4, text);
      add_row(TURNOFF, number(words[1]), number(words[2]));
      add_row(KICK, number(words[1]), number(words[3]));
    end else if (words[0] == "pedestal") begin
      expect_fields(4, text);
      field = words[1];
      if ($sscanf(field, "%d%s", code, rest) != 1 || code < 0 || code > 15)
        $fatal(1, "%s:%0d: '%s' is not a trim code", path, line_number, words[1]);
      add_row(PEDESTAL + code, number(words[2]), number(words[3]));
    end else
      $fatal(1, "%s:%0d: unknown keyword '%s'", path, line_number, words[0]);
  endtask

  // Icarus 12 reads a line into a vector only, so lines are limited to 1024 characters.
  task automatic load();
    integer file, index, code, curve;
    reg [8*1024-1:0] buffer;
    string text;
    for (curve = 0; curve < TABLES; curve++) rows[curve] = 0;
    for (index = 0; index < SCALARS; index++) given[index] = 0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file '%s'", path);
    line_number = 0;
    while ($fgets(buffer, file) != 0) begin
      line_number++;
      text = string'(buffer);
      if (text.len() == 1024) $fatal(1, "%s:%0d: line longer than 1023 characters", path, line_number);
      split(text);
      if (word_count > 0) record(text);
    end
    $fclose(file);

    for (index = 0; index < REQUIRED; index++)
      if (!given[index]) $fatal(1, "%s: no %s", path, scalar_name(index));
    if (rows[RON] == 0) $fatal(1, "%s: no ron rows", path);
    if (rows[OFFSET] == 0) $fatal(1, "%s: no offset rows", path);
    if (rows[KICK] == 0) $fatal(1, "%s: no step rows", path);
    code = 0;
    for (curve = PEDESTAL; curve < TABLES; curve++) code += rows[curve];
    if (code == 0) $fatal(1, "%s: no pedestal rows", path);
    for (curve = 0; curve < TABLES; curve++) sort(curve);

    c_hold = scalar[C_HOLD];
    smp_delay = scalar[SMP_DELAY];
    smp_width = scalar[SMP_WIDTH];
    feedthrough = scalar[FEEDTHROUGH];
    slew_rise = scalar[SLEW_RISE];
    slew_fall = scalar[SLEW_FALL];
    tau_line = scalar[TAU_LINE];
    if (c_hold <= 0 || smp_width <= 0 || smp_delay < 0 || tau_line <= 0 || slew_rise <= 0 || slew_fall <= 0)
      $fatal(1, "%s: c_hold, smp_width, tau_line and the slew rates must be positive, smp_delay not negative", path);
    if (given[DOUBLE_SMP_DELAY] != given[DOUBLE_SMP_WIDTH])
      $fatal(1, "%s: double_smp_delay and double_smp_width go together", path);
    double_smp_delay = scalar[DOUBLE_SMP_DELAY];
    double_smp_width = scalar[DOUBLE_SMP_WIDTH];
    if (given[DOUBLE_SMP_WIDTH] && (double_smp_width <= 0 || double_smp_delay < 0))
      $fatal(1, "%s: double_smp_width must be positive, double_smp_delay not negative", path);
  endtask

  // LOOK-UP
  function automatic real lookup(input integer curve, input real x);
    integer row, last;
    last = rows[curve] - 1;
    if (x <= table_x[curve][0]) return table_y[curve][0];
    if (x >= table_x[curve][last]) return table_y[curve][last];
    for (row = 1; table_x[curve][row] < x; row++);
    return table_y[curve][row-1] + (table_y[curve][row] - table_y[curve][row-1])
           * (x - table_x[curve][row-1]) / (table_x[curve][row] - table_x[curve][row-1]);
  endfunction

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : value > high ? high : value;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0 ? -value : value;
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    load();
  end

  // SAMPLE PULSE
  logic smp_pulse = 0, smp_tail = 0, neighbour_pulse = 0;
  wire  smp = smp_pulse | track === 1'b1 | smp_tail;
  real  pulse_delay, pulse_width;  // ns

  // The pulse shaper's timing in the mode that the double pin selects.
  task automatic pulse_timing();
    if ($isunknown(double)) $fatal(1, "double pin is %b at a strobe", double);
    if (double && !given[DOUBLE_SMP_WIDTH]) $fatal(1, "%s: no double_smp_delay or double_smp_width", path);
    pulse_delay = (double ? double_smp_delay : smp_delay) * 1e9;
    pulse_width = (double ? double_smp_width : smp_width) * 1e9;
  endtask

  // The pulse edges are nonblocking, so a time step at the same instant still sees the old level.
  always @(posedge clk) begin
    pulse_timing();
    smp_pulse <= #(pulse_delay) 1'b1;
    smp_pulse <= #(pulse_delay + pulse_width) 1'b0;
  end

  always @(posedge neighbour_clk) begin
    pulse_timing();
    neighbour_pulse <= #(pulse_delay) 1'b1;
    neighbour_pulse <= #(pulse_delay + pulse_width) 1'b0;
  end

  always @(negedge track) begin
    smp_tail <= 1'b1;
    smp_tail <= #(smp_delay * 1e9) 1'b0;
  end

  // HOLD NODE AND LINE
  real hold = 0, held = 0, kick = 0;  // held: hold after the fall plus feedthrough, V
  real hold_at_rise = 0, step = 0, tau, target, change;
  real line_at_fall = 0, target_at_fall = 0, video_last;
  real ron, neighbour = 0, common, difference;
  bit  smp_last = 0, neighbour_last = 0, started = 0;
  initial line = 0;

  function automatic real progress();
    real span;
    span = magnitude(target_at_fall - line_at_fall);
    if (span < 1e-6) return 1.0;
    return clamp(magnitude(line - line_at_fall) / span, 0.0, 1.0);
  endfunction

  always #(STEP_NS) begin
    if (!started) video_last = video;  // no feedthrough from the first value
    started = 1;

    if (smp || neighbour_pulse) begin
      ron = lookup(RON, video);
      tau = (SOURCE_OHMS + ron) * c_hold;
    end
    if (neighbour_pulse && !neighbour_last) neighbour = neighbour_start;
    if (neighbour_pulse && !smp) neighbour += (video - neighbour) * (1 - $exp(-DT / tau));

    // Two holds on the source settle as their mean, through both source and switch, and as their
    // half difference, through the two switches alone.
    if (smp && neighbour_pulse) begin
      if (!smp_last) hold_at_rise = hold;
      common = (hold + neighbour) / 2 - video;
      difference = (hold - neighbour) / 2;
      common *= $exp(-DT / ((2 * SOURCE_OHMS + ron) * c_hold));
      difference *= $exp(-DT / (ron * c_hold));
      hold = video + common + difference;
      neighbour = video + common - difference;
    end else if (smp) begin
      if (!smp_last) hold_at_rise = hold;
      hold += (video - hold) * (1 - $exp(-DT / tau));
    end else begin
      if (smp_last) begin
        if ($isunknown(trim) || rows[PEDESTAL + trim] == 0) $fatal(1, "no pedestal rows for trim code %0d", trim);
        step = hold - hold_at_rise;
        held = hold + lookup(PEDESTAL + trim, video) + lookup(TURNOFF, step);
        kick = lookup(KICK, step);
        line_at_fall = line;
        target_at_fall = held + lookup(OFFSET, held);
      end
      held += feedthrough * (video - video_last);
      hold = held + kick * progress();
    end
    smp_last = smp;
    neighbour_last = neighbour_pulse;
    video_last = video;

    target = hold + lookup(OFFSET, hold);
    change = (target - line) * (1 - $exp(-DT / tau_line));
    line += clamp(change, -slew_fall * DT, slew_rise * DT);
  end

endmodule
