# Sizing notes

The sizing package builds gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the five corners, a decision-time table of the StrongARM comparator, and sizes the OTA input pair with the settling models of "Design of low-power single-stage operational amplifiers based on an optimized settling model" (Aminzadeh, Lotfi, Mafinezhad). These notes keep what we ran into and what the numbers mean.

## Commands

| command | output |
|---|---|
| `python3 -m sizing.tables --out build/tables` | `gmid_{nmos,pmos}_{corner}.csv`, `vth.csv` |
| `python3 -m sizing.delay_table --out build/tables` | `delay_tt.csv`, `delay_ss_cold.csv` |
| `python3 -m sizing.sizer --ts 19.5e-9 --error 7.3e-4 --beta 0.43 --cl 2.5e-12 --vswing 0.44 --gm-id 15` | report on stdout |
| `python3 -m pytest tests` | run from the repository root, so that `sizing` imports |

The sizer can also read gm/ID from the tables, for example `--tables build/tables --corner ss_hot --l 0.3 --id-w 0.9`, or take `--gm-id` and report the current density, the width and the gate capacitance of each input device.

## Tables

Every device is 10 µm wide with VSB = 0, and the gate is swept in 10 mV steps up to the corner's supply. PMOS values are stored as magnitudes. The `vth` column is the gate voltage at 100 nA per square (W/L), and `vth.csv` holds the linear-extrapolated threshold at |VDS| = 50 mV. The extrapolated values agree with the kit notes within 10 mV at tt, ss_cold and ff_hot, and gm/gds at gm/ID = 12 agrees within 4% (a pytest case checks tt).

## First cut

| model | GBW | gm | tail |
|---|---|---|---|
| revised, β = 0.43 | 9.11e8 rad/s (145.0 MHz) | 2.28 mS | 304 µA |
| conventional, β = 0.43 | 1.03e9 rad/s (164.0 MHz) | 2.58 mS | 344 µA |
| revised, β = 1/2.35 | 9.19e8 rad/s (146.3 MHz) | 2.30 mS | 306 µA |
| conventional, β = 1/2.35 | 1.04e9 rad/s (165.5 MHz) | 2.60 mS | 347 µA |

All rows use CL = 2.5 pF, ts = 19.5 ns, ε = 7.3e-4 and gm/ID = 15. The budget's 146 MHz, 307 µA, 166 MHz and 347 µA come from β = Cf/(Cs + Cf + Cin + Cp) = 1/2.35 left unrounded, and its 307 µA is the rounded 2.3 mS times Veff. With β = 0.43 as written, every figure drops by about 1%.

Veff follows from equation (9) of the paper: the tail current gm·Veff equals 2·ID, so Veff = 2/(gm/ID), which is 133 mV at gm/ID = 15.

## Things to know

Equation (27) counts n time constants from the end of slewing, but the linear phase starts with only Veff/β of the step left. The revised response therefore reaches ε·Veff/(β·Vswing) at ts, which is 0.70 ε for the first cut. We keep the paper's equation, so the revised figure holds about 0.35 time constants of margin.

The input pair's gate capacitance is large at gm/ID = 15. At ss_hot and |VDS| = 0.3 V, one PMOS input device has Cgg of about 0.95 pF at L = 0.5 µm, 0.40 pF at 0.3 µm and 0.09 pF at 0.13 µm. The budget's β = 0.43 assumes Cin + Cp ≤ 0.35 pF, so the input pair must stay near minimum length, or β must be recomputed with the real Cin.

The split of the 0.9 pF beside the next stage and Cf (CMFB sense 0.2 pF, switches 0.35 pF, OTA drains 0.2 pF, wiring 0.15 pF) is a first-cut allocation. Replace it with the extracted figures when the blocks are drawn.

## Failures met

| failure | cause | fix |
|---|---|---|
| gm check failed for the PMOS at ss_cold, L = 2 µm, VDS = 0.6 V | below the gm/ID peak the drain current is junction leakage, and its gm/ID passes through the compared range | the check only looks above the gm/ID peak |
| threshold did not move with VDS | the PSP `vth` operating-point value leaves out DIBL and sits up to 0.08 V below the extrapolated threshold | the table uses the 100 nA per square threshold and `vth.csv` the extrapolated one |
| ID/W at a given gm/ID was 0.4% off on a square-law test device | linear interpolation across a curved 10 mV grid | the lookup interpolates on logarithms |
| vectors `i(@...[ids])` and `v(@...[vth])` in the raw file | ngspice wraps saved device quantities with their unit | the raw reader drops the wrapper |

## Delay table without the capacitor library

Once the comparator carried estimated wire loads (cparasitic), the delay table generator stopped with
"unknown subckt" at every corner, because its deck loaded only the MOS corner library. It now also
loads the kit's capacitor library at the corner's cap setting from the limits file.
