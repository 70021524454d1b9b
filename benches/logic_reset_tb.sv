// Gain register reset test

`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PERIOD = 20.0;

  logic clk = 1'b0;
  logic rst_n;
  logic gain1;
  logic gain0;
  logic sel3;
  logic sel2;
  logic sel1;
  logic sel0;
  logic crossed;

  int checks = 0;
  int unknown = 0;
  int wrong = 0;
  int edges = 0;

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

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk)
    edges++;

  // Count unknown outputs and known outputs that differ from the expected code
  task automatic check(input string phase, input logic [1:0] code);
    logic [4:0] outputs;
    logic [4:0] expected;
    string name;
    outputs = {crossed, sel3, sel2, sel1, sel0};
    expected = {code[1], 4'b0001 << code};
    checks++;
    for (int index = 0; index < 5; index++) begin
      if ($isunknown(outputs[index])) begin
        unknown++;
        if (index == 4)
          name = "cross";
        else
          name = $sformatf("sel%0d", index);
        $display("reset: %s at %0.1f ns, %s is %b", phase, $realtime, name, outputs[index]);
      end
    end
    if (!$isunknown(outputs) && outputs !== expected) begin
      wrong++;
      $display("reset: %s at %0.1f ns, cross and selects %b where %b was expected", phase,
               $realtime, outputs, expected);
    end
  endtask

  // Check twice a cycle for a number of cycles, expecting code 0 until a given edge
  task automatic watch(input string phase, input int cycles, input int load_edge,
                       input logic [1:0] code);
    int start;
    start = edges;
    repeat (2 * cycles) begin
      #(PERIOD / 2);
      check(phase, (edges - start >= load_edge) ? code : 2'd0);
    end
  endtask

  initial begin
    // Assert reset from power-up, with the pins still floating
    // The #0 lets the register's processes reach their event controls first, so
    // that the x-to-0 step of rst_n is seen as a falling edge.
    gain1 = 1'bz;
    gain0 = 1'bz;
    #0 rst_n = 1'b0;
    #1;
    check("power-up", 2'd0);
    watch("reset held, pins floating", 3, 1000, 2'd0);
    $display("reset: held from power-up with floating pins, %0d checks", checks);

    // Move the pins through every code while reset is held
    for (int code = 3; code >= 0; code--) begin
      {gain1, gain0} = code[1:0];
      watch("reset held, pins moving", 2, 1000, 2'd0);
    end
    $display("reset: held while the pins moved, %0d checks", checks);

    // Release reset between edges and expect code 3 on the fourth edge
    {gain1, gain0} = 2'd3;
    #(PERIOD / 4);
    rst_n = 1'b1;
    watch("after release", 8, 4, 2'd3);
    $display("reset: released, code 3 loaded, %0d checks", checks);

    // Assert reset between edges while a new code passes the synchroniser
    {gain1, gain0} = 2'd1;
    @(posedge clk);
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check("asserted during a change", 2'd0);
    watch("asserted during a change", 3, 1000, 2'd0);
    #(PERIOD / 4);
    rst_n = 1'b1;
    watch("after second release", 8, 4, 2'd1);
    $display("reset: asserted during a change and released, code 1 loaded, %0d checks", checks);

    $display("reset: summary checks %0d unknown %0d wrong %0d", checks, unknown, wrong);
    $finish;
  end

endmodule
