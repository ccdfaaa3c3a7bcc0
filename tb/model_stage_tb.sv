`timescale 1ns/1ps

// Stage model on a list of inputs and held next-stage levels, one conversion a line
module model_stage_tb #(
`include "stage_parameters.svh"
  parameter int NOISE_ON = 0,
  parameter int SEED = 1
);

  logic clk = 0;
  real vin = 0.0;
  real held = 0.0;
  logic [1:0] code;
  real residue, start;

  gadres_stage #(
    .GBW(GBW), .SR(SR), .A0(A0), .BETA(BETA), .OFFSET(OFFSET), .NOISE_RMS(NOISE_RMS),
    .HIGH_OFFSET(HIGH_OFFSET), .LOW_OFFSET(LOW_OFFSET), .VREF(VREF), .READ_TIME(READ_TIME),
    .PH2_DELAY(PH2_DELAY), .RELEASE_DELAY(RELEASE_DELAY),
    .TEMPERATURE(TEMPERATURE), .NOISE_ON(NOISE_ON), .SEED(SEED)
  ) dut (.clk(clk), .vin(vin), .held(held), .code(code), .residue(residue), .start(start));

  string input_name, output_name;
  integer source, sink, count, rows;

  initial begin
    if (!$value$plusargs("inputs=%s", input_name)) input_name = "model_inputs.txt";
    if (!$value$plusargs("residues=%s", output_name)) output_name = "model_residues.txt";
    source = $fopen(input_name, "r");
    if (source == 0) $fatal(1, "cannot open %s", input_name);
    sink = $fopen(output_name, "w");
    if (sink == 0) $fatal(1, "cannot open %s", output_name);
    $fdisplay(sink, "gadres model residues");

    rows = 0;
    while (!$feof(source)) begin
      count = $fscanf(source, "%f %f\n", vin, held);
      if (count == 2) begin
        #25 clk = 1;
        #25 clk = 0;
        $fdisplay(sink, "vin %.9e held %.9e code %0d start %.9e residue %.9e", vin, held, code, start, residue);
        rows++;
      end else if (count != -1) begin
        $fatal(1, "%s: line %0d is not two numbers", input_name, rows + 1);
      end
    end

    $fclose(source);
    $fclose(sink);
    if (rows == 0) $fatal(1, "%s holds no inputs", input_name);
    $finish;
  end

endmodule
