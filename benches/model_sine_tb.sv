// Model sine testbench

`timescale 1ns / 1ps

module model_sine_tb #(
  parameter real STEP_NS = 0.1
);

  real inp;
  real inn;
  real outp;
  real outn;
  logic [3:0] select;

  integer setting = 2;
  real amplitude = 0.15;
  real frequency = 100e3;
  real start_ns = 10000.0;
  real sample_ns = 10.0;
  integer samples = 65536;
  string path = "model_sine.dat";
  integer file;
  real phase;

  pga_model #(.STEP_NS(STEP_NS)) model (
    .inp(inp), .inn(inn),
    .sel3(select[3]), .sel2(select[2]), .sel1(select[1]), .sel0(select[0]),
    .outp(outp), .outn(outn)
  );

  // Drive the input sine
  initial begin
    void'($value$plusargs("setting=%d", setting));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("out=%s", path));
    select = 4'b0001 << setting;
    forever begin
      phase = 2.0 * 3.141592653589793 * frequency * $realtime * 1e-9;
      inp = 0.4 + 0.5 * amplitude * $sin(phase);
      inn = 0.4 - 0.5 * amplitude * $sin(phase);
      #(STEP_NS);
    end
  end

  // Sample the output
  initial begin
    void'($value$plusargs("out=%s", path));
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "model_sine_tb: cannot write %s", path);
    #(start_ns);
    for (int i = 0; i < samples; i++) begin
      $fdisplay(file, "%.6e %.9e", $realtime * 1e-9, outp - outn);
      #(sample_ns);
    end
    $fclose(file);
    $display("model_sine_tb: wrote %0d samples to %s", samples, path);
    $finish;
  end

endmodule
