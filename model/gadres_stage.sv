`timescale 1ns/1ps

// Real-number model of the gadres residue stage, one conversion per rising clk edge.
// The edge samples vin onto Cs and Cf (with kT/C and amplifier noise when NOISE_ON is set),
// the comparators pick D and the output is worked out at READ_TIME into the amplify phase.
// The loop takes over once PH2 has closed Cf and the output reset has let go, from zero if the
// reset held the outputs until then and otherwise from the charge shared between Cf, the
// parasitics and the next stage's capacitors. It slews at SR and then settles with
// TAU = 1/(BETA*GBW) towards the finite-gain value.
module gadres_stage #(
`include "stage_parameters.svh"
  parameter real CS = 1e-12,
  parameter real CF = 1e-12,
  parameter real C_NEXT = 1e-12,
  parameter real C_OUT = 0.93e-12,
  parameter int NOISE_ON = 0,
  parameter int SEED = 1
) (
  input logic clk,
  input real vin,
  input real held,
  output logic [1:0] code,
  output real residue,
  output real start
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real C_SUM = CF / BETA - CS - CF;
  localparam real LOOP_GAIN = A0 * BETA;
  localparam real TAU = 1.0 / (BETA * GBW);

  // the output reset lets go after PH2 closes, so the outputs stay shorted until then
  localparam int RESET_HELD = RELEASE_DELAY > PH2_DELAY;
  localparam real LOOP_DELAY = RESET_HELD ? RELEASE_DELAY : PH2_DELAY;

  integer seed = SEED;

  function automatic real gaussian(input real sigma);
    gaussian = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // output just after P2 closes, from charge conservation at the summing node and the output
  function automatic real shared_start(input real sampled, input real dac, input real level);
    real a11, a12, a21, a22, b1, b2;
    a11 = CS + CF + C_SUM;
    a12 = -CF;
    a21 = -CF;
    a22 = CF + C_NEXT + C_OUT;
    b1 = CS * dac - (CS + CF) * sampled;
    b2 = CF * sampled + C_NEXT * level;
    shared_start = (a11 * b2 - a21 * b1) / (a11 * a22 - a12 * a21);
  endfunction

  // slewing, then one pole, read at time t after the loop takes over
  // Slewing ends where the small-signal slope, error/TAU, has fallen to SR.
  function automatic real settled(input real from, input real target, input real t);
    real step, direction, slewing;
    step = target - from;
    direction = step < 0.0 ? -1.0 : 1.0;
    slewing = (step * direction - SR * TAU) / SR;
    if (t <= 0.0)
      settled = from;
    else if (slewing <= 0.0)
      settled = target - step * $exp(-t / TAU);
    else if (t < slewing)
      settled = from + direction * SR * t;
    else
      settled = target - direction * SR * TAU * $exp(-(t - slewing) / TAU);
  endfunction

  real sampled, dac, ideal, target, first;
  logic high, low;

  always @(posedge clk) begin
    high = vin > VREF / 4.0 + HIGH_OFFSET;
    low = vin > -VREF / 4.0 + LOW_OFFSET;

    sampled = vin;
    if (NOISE_ON != 0)
      sampled = vin + gaussian($sqrt(2.0 * BOLTZMANN * TEMPERATURE / (CS + CF)))
                + gaussian(NOISE_RMS);

    dac = (real'(high) + real'(low) - 1.0) * VREF;
    ideal = ((CS + CF) * sampled - CS * dac) / CF;
    target = (ideal + OFFSET / BETA) * LOOP_GAIN / (1.0 + LOOP_GAIN);
    // if/else, because vvp (Icarus 13.0) crashes on a ?: that calls the function
    if (RESET_HELD != 0)
      first = 0.0;
    else
      first = shared_start(sampled, dac, held);

    code <= {1'b0, high} + {1'b0, low};
    start <= first;
    residue <= settled(first, target, READ_TIME - LOOP_DELAY);
  end

endmodule
