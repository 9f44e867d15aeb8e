// Pixel-write testbench of the column model: writes from one start level to each video level in turn.
`timescale 1ns/1ps

module column_tb;

  localparam real FIRST = 200.0;     // first clk rise, ns
  localparam real LINE = 2500.0;     // line period, ns
  localparam real INTERVAL = 100.0;  // video interval, ns
  localparam real CLK_HIGH = 99.0;   // ns, one interval in both modes
  localparam real WINDOW = 20.0;     // line read, ns

  real video, line, start, low, high, spacing, target, base, sum, line_v, probe;
  real previous, neighbour, lead = 0;  // lead: the target's interval after the strobe, ns
  logic clk = 0, track = 0, double = 0, neighbour_clk = 0;
  logic [3:0] trim;
  integer code, points, point;
  bit next_far;

  column dut (.video(video), .clk(clk), .track(track), .double(double), .trim(trim), .neighbour_clk(neighbour_clk),
              .neighbour_start(neighbour), .line(line));

  function automatic real far_end(input real volts);
    return volts < 1.8 ? 2.8 : 0.8;
  endfunction

  // The next column's level after the target's interval: the far end, or the target itself.
  function automatic real next_level(input real volts);
    return next_far ? far_end(volts) : volts;
  endfunction

  function automatic real plusarg_number(input string name);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "no +%s=V", name);
    if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "+%s=%s is not a number", name, text);
    return value;
  endfunction

  // STIMULUS
  // Each point takes two lines: the first writes the start level and the second the target,
  // which is read at the end of its line. The bus then holds the next level given by +next. After the first point the start level goes on the
  // video bus as soon as the previous point has been read, 20 ns before its strobe. Reads fall
  // midway between the model's time steps, so they never race its update.
  // With +double=A,B the strobe is one interval wide and comes one interval before the target's.
  // The bus holds A in the strobe's interval, and the right-hand column's strobe rises with the
  // target's interval, its hold starting at B. The first line keeps the start level on the bus
  // throughout.
  initial begin
    string text, rest;
    if ($value$plusargs("double=%s", text)) begin
      if ($sscanf(text, "%f,%f%s", previous, neighbour, rest) != 2) $fatal(1, "+double=%s is not A,B in volts", text);
      double = 1;
      lead = INTERVAL;
    end
    start = plusarg_number("start");
    low = plusarg_number("low");
    high = plusarg_number("high");
    spacing = plusarg_number("spacing");
    if (!$value$plusargs("next=%s", text)) $fatal(1, "no +next=far or +next=target");
    if (text == "far") next_far = 1;
    else if (text == "target") next_far = 0;
    else $fatal(1, "+next=%s is neither far nor target", text);
    if (!$value$plusargs("code=%s", text)) $fatal(1, "no +code=N");
    if ($sscanf(text, "%d%s", code, rest) != 1 || code < 0 || code > 15) $fatal(1, "+code=%s is not a trim code", text);
    if (spacing <= 0 || high < low) $fatal(1, "+low, +high and +spacing give no points");
    trim = code;
    points = $rtoi((high - low) / spacing + 0.5) + 1;

    for (point = 0; point < points; point++) begin
      base = point * 2 * LINE;
      target = low + point * spacing;
      video <= start;
      if (!double) #(base + FIRST + INTERVAL - $realtime) video <= far_end(start);
      else #(base + FIRST + LINE - $realtime) video <= previous;
      #(base + FIRST + LINE + lead - $realtime) video <= target;
      #(base + FIRST + LINE + lead + INTERVAL - $realtime) video <= next_level(target);
      #(base + FIRST + 2 * LINE - 2 * WINDOW + 0.25 - $realtime);
      sum = 0;
      repeat (40) begin
        sum += line;
        #0.5;
      end
      line_v = sum / 40;
      $display("video_v = %.4f", target);
      $display("rpv_pct = %.5f", 100 * line_v / target);
      $display("line_v = %.6f", line_v);
    end
    $finish;
  end

  initial begin
    #(FIRST);
    forever begin
      clk = 1;
      #(CLK_HIGH) clk = 0;
      #(LINE - CLK_HIGH);
    end
  end

  // The right-hand column's strobe comes one interval later, in the second line of each point.
  initial begin
    #(FIRST + LINE + INTERVAL);
    if (double)
      forever begin
        neighbour_clk = 1;
        #(CLK_HIGH) neighbour_clk = 0;
        #(2 * LINE - CLK_HIGH);
      end
  end

  initial
    if ($value$plusargs("probe=%f", probe)) begin
      #(probe * 1e9 + 0.25);
      $display("probe_v = %.6f", line);
    end

endmodule
