// Gain register and model bench

`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD = 20.0;
  localparam int LATENCY = 4;
  localparam real INPUT = 0.05;
  localparam real TOLERANCE = 0.03;
  localparam real SETTLE = 1000.0;
  localparam real STOP = 2000.0;
  localparam real LIMIT = 1.0e6;

  logic clk = 1'b0;
  logic running = 1'b1;
  logic rst_n;
  logic gain1;
  logic gain0;
  logic sel3;
  logic sel2;
  logic sel1;
  logic sel0;
  logic crossed;
  real inp = 0.4 + INPUT / 2;
  real inn = 0.4 - INPUT / 2;
  real outp;
  real outn;

  int cases = 0;
  int failed = 0;
  int errors = 0;
  int monitor_errors = 0;
  int cross_errors = 0;
  int stray_errors = 0;
  logic in_case = 1'b0;
  string case_name = "start";
  logic armed = 1'b0;
  logic [3:0] allowed = 4'b0001;
  real cross_changes [$];
  real select_changes [$];
  int cross_mark = 0;
  int select_mark = 0;

  pga_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .gain1(gain1),
    .gain0(gain0),
    .sel3(sel3),
    .sel2(sel2),
    .sel1(sel1),
    .sel0(sel0),
    .crossed(crossed)
  );

  pga_model model (
    .inp(inp),
    .inn(inn),
    .sel3(sel3),
    .sel2(sel2),
    .sel1(sel1),
    .sel0(sel0),
    .outp(outp),
    .outn(outn)
  );

  // Toggle the clock while it runs, so that it stops low
  always begin
    #(PERIOD / 2);
    if (running)
      clk = ~clk;
  end

  function automatic logic [3:0] selects();
    return {sel3, sel2, sel1, sel0};
  endfunction

  function automatic logic [3:0] one_hot(input logic [1:0] code);
    return 4'b0001 << code;
  endfunction

  function automatic logic valid(input logic [3:0] value);
    return !$isunknown(value) && $countones(value) == 1;
  endfunction

  task automatic error(input string message);
    if (in_case)
      errors++;
    else
      stray_errors++;
    $display("  %s at %0.1f ns: %s", case_name, $realtime, message);
  endtask

  // Check the selects against the allowed codes and cross against the selects, and
  // count misses apart
  task automatic monitor(input string when);
    logic [3:0] value;
    value = selects();
    if (!armed)
      return;
    if (!valid(value) || (value & allowed) == 4'b0000) begin
      monitor_errors++;
      error($sformatf("monitor (%s) saw selects %b, allowed codes %b", when, value, allowed));
    end
    if (crossed !== (sel2 | sel3)) begin
      cross_errors++;
      error($sformatf("monitor (%s) saw cross %b with selects %b", when, crossed, value));
    end
  endtask

  // Monitor every half cycle and on every change of the outputs
  always @(clk) begin
    #1;
    monitor("clock");
  end

  always @(sel3 or sel2 or sel1 or sel0 or crossed) begin
    #0;
    monitor("change");
  end

  // Record when cross and the selects change within a case
  always @(crossed)
    if (in_case)
      cross_changes.push_back($realtime);

  always @(sel3 or sel2 or sel1 or sel0)
    if (in_case)
      select_changes.push_back($realtime);

  task automatic start(input string name);
    case_name = name;
    errors = 0;
    cross_changes.delete();
    select_changes.delete();
    mark_changes();
    in_case = 1'b1;
  endtask

  // Count changes from here on
  task automatic mark_changes();
    cross_mark = cross_changes.size();
    select_mark = select_changes.size();
  endtask

  function automatic logic selects_changed_at(input real time_ns);
    foreach (select_changes[index])
      if (select_changes[index] == time_ns)
        return 1'b1;
    return 1'b0;
  endfunction

  // Expect every change of cross in the case at the time of a change of the selects
  task automatic expect_cross_with_selects();
    foreach (cross_changes[index])
      if (!selects_changed_at(cross_changes[index]))
        error($sformatf("cross changed at %0.3f ns without the selects", cross_changes[index]));
  endtask

  task automatic expect_cross_changes(input int count, input string when);
    int changes;
    changes = cross_changes.size() - cross_mark;
    if (changes != count)
      error($sformatf("cross changed %0d times %s, %0d expected", changes, when, count));
  endtask

  task automatic finish();
    expect_cross_with_selects();
    in_case = 1'b0;
    cases++;
    if (errors == 0) begin
      $display("case %s: pass", case_name);
    end else begin
      failed++;
      $display("case %s: fail, %0d errors", case_name, errors);
    end
  endtask

  task automatic allow(input logic [1:0] first, input logic [1:0] second);
    allowed = one_hot(first) | one_hot(second);
  endtask

  task automatic expect_code(input logic [1:0] code, input string when);
    if (selects() !== one_hot(code) || crossed !== code[1])
      error($sformatf("selects %b and cross %b %s, code %0d expected", selects(), crossed, when,
                      code));
  endtask

  // Let the model settle and compare its gain with the nominal one
  task automatic expect_gain(input logic [1:0] code);
    real gain;
    real nominal;
    #(SETTLE);
    gain = (outp - outn) / (inp - inn);
    nominal = 1 << code;
    if (!(gain >= nominal * (1 - TOLERANCE) && gain <= nominal * (1 + TOLERANCE)))
      error($sformatf("model gain %g, %g V/V expected for code %0d", gain, nominal, code));
  endtask

  // Step to a quarter period after the next rising edge
  task automatic after_edge();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  // Count edges from a pin change and expect the new code on a given edge
  task automatic expect_load(input logic [1:0] from, input logic [1:0] to, input int load_edge,
                             input int done);
    for (int count = done + 1; count <= load_edge + 2; count++) begin
      @(posedge clk);
      #1;
      expect_code(count < load_edge ? from : to, $sformatf("after edge %0d", count));
    end
  endtask

  // Change the pins between edges and expect the load on the fourth edge
  task automatic change(input logic [1:0] from, input logic [1:0] to);
    allow(from, to);
    after_edge();
    {gain1, gain0} = to;
    expect_load(from, to, LATENCY, 0);
    allowed = one_hot(to);
  endtask

  // Load a code from whichever code the selects hold
  task automatic move_to(input logic [1:0] code);
    logic [3:0] value;
    logic [1:0] current;
    value = selects();
    if (!valid(value)) begin
      error($sformatf("selects %b hold no code", value));
      return;
    end
    current = value[3] ? 2'd3 : value[2] ? 2'd2 : value[1] ? 2'd1 : 2'd0;
    if (current != code)
      change(current, code);
  endtask

  task automatic check_changes();
    logic [1:0] path [13] = '{0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0};
    for (int step = 1; step < 13; step++) begin
      start($sformatf("change_%0d_to_%0d", path[step - 1], path[step]));
      change(path[step - 1], path[step]);
      expect_gain(path[step]);
      finish();
    end
  endtask

  // Stop the clock low a number of edges after a change, then restart it
  task automatic check_stopped_clock();
    logic [1:0] from;
    logic [1:0] to;
    for (int stopped_after = 0; stopped_after < LATENCY; stopped_after++) begin
      from = stopped_after[1:0];
      to = from + 2'd1;
      start($sformatf("stopped_clock_after_%0d_edges", stopped_after));
      allow(from, to);
      after_edge();
      {gain1, gain0} = to;
      repeat (stopped_after)
        @(posedge clk);
      @(negedge clk);
      running = 1'b0;
      repeat (10) begin
        #(STOP / 10);
        expect_code(from, "with the clock stopped");
      end
      expect_cross_changes(0, "with the clock stopped");
      expect_gain(from);
      #(PERIOD / 4);
      running = 1'b1;
      expect_load(from, to, LATENCY, stopped_after);
      allowed = one_hot(to);
      expect_cross_changes(from[1] != to[1], "over the change");
      expect_gain(to);
      finish();
    end
  endtask

  // Change both pins on a rising edge, then across one with either pin first
  task automatic check_both_bits();
    logic [1:0] pairs [4][2] = '{'{0, 3}, '{3, 0}, '{1, 2}, '{2, 1}};
    logic [1:0] from;
    logic [1:0] to;
    for (int pair = 0; pair < 4; pair++) begin
      from = pairs[pair][0];
      to = pairs[pair][1];
      start($sformatf("both_bits_on_one_edge_%0d_to_%0d", from, to));
      move_to(from);
      allow(from, to);
      @(posedge clk);
      {gain1, gain0} = to;
      expect_load_within(to);
      expect_gain(to);
      finish();

      for (int leading = 1; leading >= 0; leading--) begin
        start($sformatf("skew_gain%0d_first_%0d_to_%0d", leading, from, to));
        move_to(from);
        allow(from, to);
        after_edge();
        #(PERIOD * 3 / 4 - 2);
        if (leading == 1)
          gain1 = to[1];
        else
          gain0 = to[0];
        #4;
        {gain1, gain0} = to;
        expect_load(from, to, LATENCY, 0);
        expect_gain(to);
        finish();
      end
    end
  endtask

  // Accept the load on either of two edges, since the pins move with the edge
  task automatic expect_load_within(input logic [1:0] to);
    int count;
    count = 0;
    while (selects() !== one_hot(to) && count < LATENCY) begin
      @(posedge clk);
      #1;
      count++;
    end
    if (count < LATENCY - 1)
      error($sformatf("code %0d loaded after %0d edges", to, count));
    expect_code(to, $sformatf("after %0d edges", count));
  endtask

  // Assert reset while a new code passes the synchroniser
  task automatic check_reset_during_change();
    for (int edges_before = 1; edges_before < LATENCY; edges_before++) begin
      start($sformatf("reset_after_%0d_edges_of_a_change", edges_before));
      move_to(2'd3);
      allowed = one_hot(3) | one_hot(0) | one_hot(1);
      after_edge();
      {gain1, gain0} = 2'd1;
      repeat (edges_before)
        @(posedge clk);
      #(PERIOD / 4);
      rst_n = 1'b0;
      #1;
      expect_code(2'd0, "just after reset");
      expect_gain(2'd0);
      expect_code(2'd0, "with reset held");
      after_edge();
      rst_n = 1'b1;
      expect_load(2'd0, 2'd1, LATENCY, 0);
      allowed = one_hot(1);
      expect_gain(2'd1);
      finish();
    end
  endtask

  // Pulse one pin for one clock period, or narrowly across an edge
  task automatic check_glitches();
    string width [2] = '{"one_cycle", "narrow"};
    for (int code = 0; code < 4; code++) begin
      for (int pin = 1; pin >= 0; pin--) begin
        for (int narrow = 0; narrow < 2; narrow++) begin
          start($sformatf("glitch_%s_gain%0d_code_%0d", width[narrow], pin, code));
          move_to(code[1:0]);
          allowed = one_hot(code[1:0]);
          mark_changes();
          after_edge();
          if (narrow)
            #(PERIOD * 3 / 4 - 2);
          if (pin == 1)
            gain1 = ~gain1;
          else
            gain0 = ~gain0;
          #(narrow ? 4 : PERIOD);
          {gain1, gain0} = code[1:0];
          expect_load(code[1:0], code[1:0], LATENCY, 0);
          repeat (LATENCY) begin
            @(posedge clk);
            #1;
            expect_code(code[1:0], "after the glitch");
          end
          expect_cross_changes(0, "across the glitch");
          expect_gain(code[1:0]);
          finish();
        end
      end
    end
  endtask

  // Change between codes on either side of 12 dB, then within a side
  task automatic check_cross();
    logic [1:0] pairs [12][2] = '{'{0, 2}, '{2, 0}, '{0, 3}, '{3, 0}, '{1, 2}, '{2, 1},
                                 '{1, 3}, '{3, 1}, '{0, 1}, '{1, 0}, '{2, 3}, '{3, 2}};
    logic [1:0] from;
    logic [1:0] to;
    logic moves;
    real load_time;
    for (int pair = 0; pair < 12; pair++) begin
      from = pairs[pair][0];
      to = pairs[pair][1];
      moves = from[1] != to[1];
      start($sformatf("cross_%s_%0d_to_%0d", moves ? "moves" : "holds", from, to));
      move_to(from);
      mark_changes();
      change(from, to);
      expect_cross_changes(moves, "over the change");

      // Expect the selects to move once, and cross with them when it moves
      if (select_changes.size() == select_mark) begin
        error("the selects did not change");
      end else begin
        load_time = select_changes[select_mark];
        foreach (select_changes[index])
          if (index >= select_mark && select_changes[index] != load_time)
            error($sformatf("the selects changed at %0.3f and %0.3f ns", load_time,
                            select_changes[index]));
        if (moves && cross_changes.size() > cross_mark
            && cross_changes[cross_mark] != load_time)
          error($sformatf("cross changed at %0.3f ns, the selects at %0.3f ns",
                          cross_changes[cross_mark], load_time));
      end
      finish();
    end
  endtask

  // Stop a run that hangs
  initial begin
    #(LIMIT);
    $fatal(1, "logic bench: simulation limit reached in case %s", case_name);
  end

  initial begin
    // Hold reset from power-up
    {gain1, gain0} = 2'd0;
    #0 rst_n = 1'b0;
    repeat (LATENCY)
      @(posedge clk);
    #1;

    start("reset_held_from_power_up");
    expect_code(2'd0, "with reset held");
    expect_gain(2'd0);
    finish();

    // Release reset between edges and start monitoring
    after_edge();
    rst_n = 1'b1;
    armed = 1'b1;
    allowed = one_hot(0);

    check_changes();
    check_stopped_clock();
    check_both_bits();
    check_reset_during_change();
    check_glitches();
    check_cross();

    start("one_hot_monitor");
    if (monitor_errors > 0)
      error($sformatf("%0d selects outside the allowed codes over the run", monitor_errors));
    if (cross_errors > 0)
      error($sformatf("%0d times cross differed from sel2 | sel3 over the run", cross_errors));
    finish();

    start("between_cases");
    if (stray_errors > 0)
      error($sformatf("%0d errors outside any case", stray_errors));
    finish();

    $display("summary: cases %0d failed %0d", cases, failed);
    $finish;
  end

endmodule
