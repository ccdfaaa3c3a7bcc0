`timescale 1ns/1ps

// Pipeline model on a coherent sine, codes written once a clock
module model_pipeline_tb #(
`include "stage_parameters.svh"
  parameter int NOISE_ON = 1,
  parameter int SEED = 1,
  parameter int POINTS = 4096,
  parameter int CYCLES = 1031,
  parameter real AMPLITUDE = 0.39
);

  localparam real PI = 3.14159265358979;
  localparam int LATENCY = 8;

  logic clk = 0;
  real vin = 0.0;
  logic [15:0] stage_codes;
  logic [1:0] flash_code;

  gadres_pipeline #(
    .GBW(GBW), .SR(SR), .A0(A0), .BETA(BETA), .OFFSET(OFFSET), .NOISE_RMS(NOISE_RMS),
    .HIGH_OFFSET(HIGH_OFFSET), .LOW_OFFSET(LOW_OFFSET), .VREF(VREF), .READ_TIME(READ_TIME),
    .PH2_DELAY(PH2_DELAY), .RELEASE_DELAY(RELEASE_DELAY),
    .TEMPERATURE(TEMPERATURE), .NOISE_ON(NOISE_ON), .SEED(SEED)
  ) dut (.clk(clk), .vin(vin), .stage_codes(stage_codes), .flash_code(flash_code));

  string output_name;
  integer sink, n;

  // 20 MS/s, 50 ns clock
  // The sine starts at edge 0, and the last LATENCY edges only flush the back end.
  initial begin
    if (!$value$plusargs("codes=%s", output_name)) output_name = "pipeline_codes.txt";
    sink = $fopen(output_name, "w");
    if (sink == 0) $fatal(1, "cannot open %s", output_name);
    $fdisplay(sink, "gadres pipeline codes points %0d cycles %0d", POINTS, CYCLES);

    for (n = 0; n < POINTS + LATENCY; n++) begin
      vin = n < POINTS ? AMPLITUDE * $sin(2.0 * PI * CYCLES * n / POINTS) : 0.0;
      #25 clk = 1;
      #1 $fdisplay(sink, "%0d %0d", stage_codes, flash_code);
      #24 clk = 0;
    end

    $fclose(sink);
    $finish;
  end

endmodule
