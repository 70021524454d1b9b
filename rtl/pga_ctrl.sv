// Gain register

module pga_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic gain1,
  input  logic gain0,
  output logic sel3,
  output logic sel2,
  output logic sel1,
  output logic sel0,
  output logic crossed
);

  logic [1:0] first;
  logic [1:0] second;
  logic [1:0] third;
  logic [1:0] code;

  // Sample the pins and load the code once two samples agree
  // Compare the second and third stages only, because the first can go
  // metastable.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= 2'd0;
      second <= 2'd0;
      third  <= 2'd0;
      code   <= 2'd0;
    end else begin
      first  <= {gain1, gain0};
      second <= first;
      third  <= second;
      if (second == third)
        code <= third;
    end
  end

  // Decode one select per code
  assign sel0 = code == 2'd0;
  assign sel1 = code == 2'd1;
  assign sel2 = code == 2'd2;
  assign sel3 = code == 2'd3;

  // Cross one Miller unit a side at 12 and 18 dB
  assign crossed = code[1];

endmodule
