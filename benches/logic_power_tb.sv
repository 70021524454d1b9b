// Gain register power-up without reset

`timescale 1ns/1ps

module logic_power_tb;

  localparam real PERIOD = 20.0;
  localparam int LATENCY = 4;
  localparam real INPUT = 0.05;
  localparam real TOLERANCE = 0.03;
  localparam real SETTLE = 1000.0;
  localparam int WATCH = 20;
  localparam real LIMIT = 1.0e5;

  logic clk = 1'b0;
  real inp = 0.4 + INPUT / 2;
  real inn = 0.4 - INPUT / 2;
  logic [3:0] selects [4];
  logic crossed [4];
  real outp [4];
  real outn [4];

  int cases = 0;
  int failed = 0;
  int errors = 0;
  int edges = 0;
  int mismatches [4] = '{0, 0, 0, 0};
  logic armed = 1'b0;
  string case_name;

  // Registers that never see reset, one for each code on their pins
  for (genvar code = 0; code < 4; code++) begin : unreset
    pga_ctrl dut (
      .clk(clk),
      .rst_n(1'b1),
      .gain1(code[1]),
      .gain0(code[0]),
      .sel3(selects[code][3]),
      .sel2(selects[code][2]),
      .sel1(selects[code][1]),
      .sel0(selects[code][0]),
      .crossed(crossed[code])
    );

    pga_model model (
      .inp(inp),
      .inn(inn),
      .sel3(selects[code][3]),
      .sel2(selects[code][2]),
      .sel1(selects[code][1]),
      .sel0(selects[code][0]),
      .outp(outp[code]),
      .outn(outn[code])
    );
  end

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk)
    edges++;

  function automatic logic [3:0] one_hot(input int code);
    return 4'b0001 << code;
  endfunction

  task automatic start(input string name);
    case_name = name;
    errors = 0;
  endtask

  task automatic finish();
    cases++;
    if (errors == 0) begin
      $display("case %s: pass", case_name);
    end else begin
      failed++;
      $display("case %s: fail, %0d errors", case_name, errors);
    end
  endtask

  // Count selects or cross other than the pins' code on each register
  task automatic check();
    logic expected;
    for (int code = 0; code < 4; code++) begin
      expected = code >= 2;
      if (selects[code] !== one_hot(code) || crossed[code] !== expected) begin
        mismatches[code]++;
        $display("  power-up at edge %0d: selects %b and cross %b on the register of code %0d",
                 edges, selects[code], crossed[code], code);
      end
    end
  endtask

  // Stop a run that hangs
  initial begin
    #(LIMIT);
    $fatal(1, "power-up bench: simulation limit reached");
  end

  initial begin
    // Check the selects from the fourth edge after power-up on
    wait (edges == LATENCY);
    #1;
    check();
    repeat (WATCH) begin
      @(posedge clk);
      #1;
      check();
    end
    for (int code = 0; code < 4; code++) begin
      start($sformatf("power_up_without_reset_code_%0d", code));
      errors = mismatches[code];
      finish();
    end

    // Let the models settle and compare their gains with the nominal ones
    #(SETTLE);
    for (int code = 0; code < 4; code++) begin
      real gain;
      real nominal;
      start($sformatf("power_up_without_reset_gain_%0d", code));
      gain = (outp[code] - outn[code]) / (inp - inn);
      nominal = 1 << code;
      if (!(gain >= nominal * (1 - TOLERANCE) && gain <= nominal * (1 + TOLERANCE))) begin
        errors++;
        $display("  %s: model gain %g, %g V/V expected", case_name, gain, nominal);
      end
      finish();
    end

    $display("summary: cases %0d failed %0d", cases, failed);
    $finish;
  end

endmodule
