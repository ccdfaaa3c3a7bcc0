// Parameters of the stage model, taken from the block simulations
  parameter real GBW = 1.25e9,            // rad/s, from the loop's closed-loop step, tau = 1/(BETA*GBW)
  parameter real SR = 2.6e8,              // V/s, differential output
  parameter real A0 = 14800.0,
  parameter real BETA = 0.43,
  parameter real OFFSET = 0.0,            // V, input of the OTA
  parameter real NOISE_RMS = 100e-6,      // V rms, amplify phase, referred to the stage input
  parameter real HIGH_OFFSET = 0.0,       // V, threshold of DH less +VREF/4
  parameter real LOW_OFFSET = 0.0,        // V, threshold of DL less -VREF/4
  parameter real VREF = 0.4,
  parameter real READ_TIME = 20e-9,       // s after P2 rises
  parameter real PH2_DELAY = 0.3e-9,      // s from P2 rising to PH2 closing Cf
  parameter real RELEASE_DELAY = 0.45e-9, // s from P2 rising to the output reset opening, < 0 before
  parameter real TEMPERATURE = 300.15,    // K
