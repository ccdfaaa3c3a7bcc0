`timescale 1ns/1ps

// Ten-bit pipeline around the gadres stage model: the stage first, seven ideal 1.5-bit stages and an
// ideal 2-bit flash. All stages advance on every rising clk edge, stage 1 sampling vin and stage k the
// residue that stage k-1 left on the previous edge, so after edge n stage k's code c_k = D_k + 1 (in
// stage_codes[2k-1:2k-2]) belongs to the sample of edge n-(k-1) and flash_code to the sample of edge n-8.
// One sample is rebuilt as Dout = sum over k = 1..8 of c_k * 2^(9-k), plus the flash code (0 to 1023).
module gadres_pipeline #(
`include "stage_parameters.svh"
  parameter real CS = 1e-12,
  parameter real CF = 1e-12,
  parameter real C_NEXT = 1e-12,
  parameter real C_OUT = 0.93e-12,
  parameter int NOISE_ON = 1,
  parameter int SEED = 1
) (
  input logic clk,
  input real vin,
  output logic [15:0] stage_codes,
  output logic [1:0] flash_code
);

  real residues [1:8];
  real first_start;

  // first stage
  // The next stage's capacitors arrive holding its own last residue, which is what our
  // output meets when P2 closes.
  gadres_stage #(
    .GBW(GBW), .SR(SR), .A0(A0), .BETA(BETA), .OFFSET(OFFSET), .NOISE_RMS(NOISE_RMS),
    .HIGH_OFFSET(HIGH_OFFSET), .LOW_OFFSET(LOW_OFFSET), .VREF(VREF), .READ_TIME(READ_TIME),
    .PH2_DELAY(PH2_DELAY), .RELEASE_DELAY(RELEASE_DELAY),
    .CS(CS), .CF(CF), .C_NEXT(C_NEXT), .C_OUT(C_OUT), .TEMPERATURE(TEMPERATURE),
    .NOISE_ON(NOISE_ON), .SEED(SEED)
  ) first (
    .clk(clk), .vin(vin), .held(residues[2]),
    .code(stage_codes[1:0]), .residue(residues[1]), .start(first_start)
  );

  // ideal back end
  genvar k;
  generate
    for (k = 2; k <= 8; k++) begin : back
      gadres_ideal_stage #(.VREF(VREF)) stage (
        .clk(clk), .vin(residues[k-1]),
        .code(stage_codes[2*k-1:2*k-2]), .residue(residues[k])
      );
    end
  endgenerate

  // flash at -VREF/2, 0 and +VREF/2
  always @(posedge clk)
    flash_code <= (residues[8] >= -VREF / 2.0) + (residues[8] >= 0.0) + (residues[8] >= VREF / 2.0);

endmodule

module gadres_ideal_stage #(
  parameter real VREF = 0.4
) (
  input logic clk,
  input real vin,
  output logic [1:0] code,
  output real residue
);

  logic high, low;

  always @(posedge clk) begin
    high = vin > VREF / 4.0;
    low = vin > -VREF / 4.0;
    code <= {1'b0, high} + {1'b0, low};
    residue <= 2.0 * vin - (real'(high) + real'(low) - 1.0) * VREF;
  end

endmodule
