# Crossings of the supply, temperature and passive ranges

The five sign-off corners pair slow MOS with low supply and slow passives, and fast MOS with high
supply and fast passives. The specification's ranges also allow the crossings, so each block's
shortest bench was run once at four more corners, outside CI. The corners are in
benches/crossings.toml and the runs are started by `make crossings`, which runs the ota_ac, loop,
tracking, comparator, threshold and residue benches at each of them with `--samples 0` (nominal
devices), with the drawn core extracted as in the stage configuration.

| corner | MOS | VDD | temperature | R and C |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | −40 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_hot_passives_fast | ss | 1.08 V | 85 C | bcs |
| ff_cold_passives_slow | ff | 1.32 V | −40 C | wcs |

## Results

| figure | row limit | ss_cold_high | ff_hot_low | ss_hot_passives_fast | ff_cold_passives_slow |
|---|---|---|---|---|---|
| residue error at 20 ns, % FS | ≤ 0.15 | 0.0048 | 0.020 | 0.035 | 0.0049 |
| DC gain, dB | ≥ 66 | 88.2 | 78.0 | 75.8 | 88.2 |
| DC gain at VCM ± 0.2 V, dB | budget 66 | 87.7 | 73.3 | 72.7 | 87.4 |
| phase margin, degrees | ≥ 60 | 90.8 | 89.0 | 90.8 | 89.4 |
| CM phase margin, degrees | ≥ 60 | 76.6 | 79.9 | 79.9 | 76.7 |
| boost phase margin, degrees | ≥ 60 | 66.9 | 77.6 | 77.9 | 66.9 |
| tracking time constant, ns | ≤ 2.3 | 0.90 | 1.10 | 1.26 | 0.77 |
| comparator thresholds alone, mV | ±50 | +0.2 / −0.2 | −0.6 / +0.6 | −3.7 / +3.7 | +4.1 / −4.1 |
| comparator decision at 5 mV, ns | budget 1.5 | 0.55 | 0.59 | 0.97 | 0.37 |
| thresholds in the stage, mV | ±50 | +1.4 / −1.4 | +0.2 / −0.2 | −1.8 / +1.8 | +3.7 / −3.7 |
| strobe after PH1E, ps | ≥ 0 | 97.5 | 97.4 | 162.8 | 67.2 |
| power at 20 MS/s, mW | 1.5 at tt only | 1.35 | 1.19 | 1.07 | 1.52 |
| residue error at 30 MS/s, % FS (stretch) | ≤ 0.15 | 0.20 | 0.41 | 0.54 | 0.16 |

Every block works at the four crossings, and every row that holds at every corner holds there too.
Two figures stand out. The boost loops of the Y side have their least margin, 66.9 degrees, at the two
cold crossings at 1.32 V, as at ff_cold. The power at fast and cold, 1.32 V,
with slow passives reaches 1.52 mW. The specification states power at typical, 1.2 V and 27 C,
where the stage draws 1.28 mW, so that figure is recorded and not held.

## After the rate modes

`make crossings` was run again on commit 3f2a9bd, with the core drawn for 30 µA and the cascode
levels taken from the VDD divider. It now also runs every rate-mode row of those benches at each
crossing (`--samples 0`, so the comparator's mismatch rows are left out).

| figure | row limit | ss_cold_high | ff_hot_low | ss_hot_passives_fast | ff_cold_passives_slow |
|---|---|---|---|---|---|
| residue error at 20 MS/s, % FS | ≤ 0.15 | 0.0079 | 0.0094 | 0.014 | 0.0086 |
| residue error at 30 MS/s, % FS (stretch) | ≤ 0.15 | 0.0084 | 0.038 | 0.073 | 0.013 |
| residue error at 10 MS/s, % FS | ≤ 0.15 | 0.0096 | 0.0095 | 0.012 | 0.0085 |
| residue error with IBIAS 18 / 22 µA, % FS | ≤ 0.15 | 0.011 / 0.0056 | 0.010 / 0.0093 | 0.019 / 0.013 | 0.011 / 0.0065 |
| DC gain, dB | ≥ 66 | 89.5 | 80.2 | 79.6 | 89.5 |
| DC gain at VCM ± 0.2 V at 30 / 10 µA, dB | ≥ 66 | 87.1 / 90.4 | 70.7 / 77.3 | 71.8 / 73.8 | 86.7 / 90.6 |
| phase margin, CM and boost, degrees | ≥ 60 | 88.6, 78.1, 73.1 | 86.5, 82.2, 75.7 | 88.3, 81.5, 74.7 | 87.2, 78.7, 73.6 |
| the same at 30 µA, degrees | ≥ 60 | 89.7, 77.3, 70.5 | 87.0, 82.3, 76.5 | 89.1, 81.7, 75.4 | 87.9, 77.9, 71.0 |
| tracking time constant, ns | ≤ 2.3 | 0.78 | 0.92 | 1.10 | 0.65 |
| thresholds in the stage, mV | ±50 | +1.4 / −1.4 | −0.2 / −0.2 | −1.8 / +1.8 | +3.7 / −3.7 |
| strobe after PH1E, ps | ≥ 0 | 100.6 | 98.9 | 162.1 | 68.0 |
| power at 10, 20 and 30 MS/s, mW | 0.75, 1.5, 2.25 at tt only | 0.66, 1.32, 1.97 | 0.64, 1.23, 1.81 | 0.54, 1.08, 1.61 | 0.80, 1.53, 2.26 |

Every row that holds at every corner holds at the four crossings, and so do the rate-mode rows. The
power at fast and cold, 1.32 V, with slow passives is over the three power limits (0.80, 1.53 and
2.26 mW), which `make crossings` reports as missed, so the target ends with an error. The
specification states power at typical, 1.2 V and 27 C, where the stage draws 0.67, 1.29 and 1.91 mW,
so these figures are recorded and not held.

## Failure met

The first run printed a strobe lag of −33 ns for the 30 MS/s residue at ff_cold_passives_slow. The
bench searched for both edges from 15 ns into the cycle, and at 30 MS/s P1E falls 14.5 ns into the
cycle, so the search found the PH1E edge of the next cycle. The search now starts a quarter of the
period into the cycle, ahead of P1E at both rates.

## After the 30 MS/s tolerance

`make crossings` was run again on commit d3f675c, with the output reset held until the loop closes,
the sub-DAC switches three times wider and the input pair drawn at 360 µm, and with the new
residue rows at 30 MS/s and the sub-ADC's thresholds at each corner.

| figure | row limit | ss_cold_high | ff_hot_low | ss_hot_passives_fast | ff_cold_passives_slow |
|---|---|---|---|---|---|
| residue error at 20 MS/s, % FS | ≤ 0.15 | 0.0055 | 0.0095 | 0.011 | 0.0061 |
| residue error at 30 MS/s, % FS (stretch) | ≤ 0.15 | 0.0073 | 0.028 | 0.045 | 0.0040 |
| residue error at 30 MS/s with IBIAS 27 / 33 µA, % FS | ≤ 0.15 | 0.0039 / 0.011 | 0.021 / 0.042 | 0.047 / 0.049 | 0.0078 / 0.0023 |
| residue error at 10 MS/s, % FS | ≤ 0.15 | 0.0088 | 0.010 | 0.012 | 0.0083 |
| residue error with IBIAS 18 / 22 µA, % FS | ≤ 0.15 | 0.0068 / 0.0049 | 0.010 / 0.0096 | 0.012 / 0.012 | 0.0076 / 0.0048 |
| DC gain, dB | ≥ 66 | 90.2 | 80.8 | 80.1 | 90.1 |
| DC gain at VCM ± 0.2 V at 30 / 10 µA, dB | ≥ 66 | 87.9 / 90.9 | 71.4 / 77.9 | 72.4 / 75.1 | 87.4 / 91.1 |
| phase margin, CM and boost, degrees | ≥ 60 | 86.0, 80.1, 73.1 | 84.3, 82.5, 75.1 | 85.0, 81.9, 74.1 | 85.4, 80.6, 73.6 |
| the same at 30 µA, degrees | ≥ 60 | 86.5, 79.8, 70.5 | 84.3, 82.6, 75.9 | 84.8, 82.0, 74.6 | 85.7, 80.3, 71.0 |
| tracking time constant, ns | ≤ 2.3 | 0.79 | 0.94 | 1.12 | 0.66 |
| thresholds of the sub-ADC alone, mV | ±50 | +0.2 / −0.2 | −0.6 / +0.6 | −3.7 / +3.7 | +4.1 / −4.1 |
| thresholds in the stage, mV | ±50 | +1.0 / −1.4 | −0.2 / +0.2 | −1.8 / +1.8 | +3.3 / −3.3 |
| strobe after PH1E, ps | ≥ 0 | 100.6 | 99.8 | 161.7 | 68.1 |
| power at 10, 20 and 30 MS/s, mW | 0.75, 1.5, 2.25 at tt only | 0.69, 1.37, 2.05 | 0.67, 1.27, 1.87 | 0.56, 1.12, 1.67 | 0.83, 1.59, 2.35 |

Every row holds at the four crossings but power at fast and cold with slow passives (1.32 V,
−40 C), which is stated at tt, where the stage draws 0.69, 1.34 and 1.98 mW. The target ends in an
error there, as before.
