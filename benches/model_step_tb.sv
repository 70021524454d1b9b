// Model step testbench

`timescale 1ns / 1ps

module model_step_tb;

  real inp;
  real inn;
  real outp;
  real outn;
  logic [3:0] select;

  integer setting = 1;
  real amplitude = 0.5;
  real end_ns = 1500.0;
  real sample_ns = 0.1;
  string path = "model_step.dat";
  integer file;

  pga_model model (
    .inp(inp), .inn(inn),
    .sel3(select[3]), .sel2(select[2]), .sel1(select[1]), .sel0(select[0]),
    .outp(outp), .outn(outn)
  );

  // Set the differential input
  task automatic drive(input real level);
    inp = 0.4 + 0.5 * level;
    inn = 0.4 - 0.5 * level;
  endtask

  // Ramp in 1 ns
  task automatic ramp(input real from, input real to);
    for (int i = 1; i <= 10; i++) begin
      #0.1 drive(from + (to - from) * i / 10.0);
    end
  endtask

  // Step at the settle bench's times
  initial begin
    void'($value$plusargs("setting=%d", setting));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("end_ns=%f", end_ns));
    void'($value$plusargs("out=%s", path));
    select = 4'b0001 << setting;
    drive(-0.5 * amplitude);
    #500 ramp(-0.5 * amplitude, 0.5 * amplitude);
    #499 ramp(0.5 * amplitude, -0.5 * amplitude);
  end

  // Write the differential output
  initial begin
    void'($value$plusargs("out=%s", path));
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "model_step_tb: cannot write %s", path);
    #0.05;
    while ($realtime < end_ns) begin
      $fdisplay(file, "%.4e %.7e", $realtime * 1e-9, outp - outn);
      #(sample_ns);
    end
    $fclose(file);
    $display("model_step_tb: wrote %s", path);
    $finish;
  end

endmodule
