# Crossings

The three locked corners do not reach every combination that the specification's ranges allow. This page holds each block's shortest bench and the loop's impulse bench at the corners where those ranges cross, and the mismatch runs at tt. Every figure is from the schematic unless its run says otherwise.

The page is written by `scripts/crossings.py doc` from the runs of `make crossings` and `make mismatch`, which are too long for CI. Run both again on the final design and commit the page that they write. A bench that failed or printed nothing is listed as failed, with the reason that signoff gave. The trim bench runs with sweep = 1 here, measuring every code, and `scripts/trim_legs.py` places the bank from its ratios at slow_hot and fast_cold.

## Corners

| Corner | Transistors | Resistors and capacitors | Supply, V | Temperature, C |
|---|---|---|---|---|
| slow_hot | ss | wcs, wcs | 1.08 | 85 |
| fast_cold | ff | bcs, bcs | 1.32 | 0 |
| fast_hot_low | ff | bcs, bcs | 1.08 | 85 |
| ss_bcs_cold | ss | bcs, bcs | 1.08 | 0 |
| ff_wcs_hot | ff | wcs, wcs | 1.32 | 85 |

## Figures

Each cell holds the figure at that crossing, with signoff's status where the row is not met.

| Row | Limit | slow_hot | fast_cold | fast_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|
| restart, common-mode recovery from a rail | at most 2 us | 0.12 | 0.09 | 0.07 | 0.1 | 0.105 |
| ota_pm | at least 60 deg | 75.82 | 66.52 | 68.57 | 61.21 | 70.98 |
| cmfb_pm | at least 45 deg | 77.99 | 64.03 | 66.59 | 66.59 | 68.71 |
| startup | at most 10 us | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 |
| quantizer | at most 5 ns | 3.099 | 1.368 | 1.504 | 4.266 | 1.277 |
| noise | at most 15 uVrms | 14.3 | 9.596 | 12.46 | 10.07 | 13.87 |
| trim | at most 4.8 % | 4.706 | 4.574 | 3.852 | 2.472 | 4.093 |
| trim code, 40 kHz mode | | 0 | 7 | 5 | 7 | 0 |
| trim code, 10 kHz mode | | 0 | 7 | 5 | 7 | 0 |
| impulse | at most 10 % | 10 kHz mode: 9.975; 40 kHz mode: 6.658 | 10 kHz mode: 4.512; 40 kHz mode: 9.819 | 10 kHz mode: 7.575; 40 kHz mode: 2.543 | 10 kHz mode: 2.117; 40 kHz mode: 3.903 | 10 kHz mode: 8.706; 40 kHz mode: 3.269 |

## Mismatch at tt

Each sample draws the kit's local mismatch with a fixed seed (seeds 1 to N): threshold, mobility, width and length of every MOS instance by its area, and sheet resistance, width and length of every rsil and area of every cmim. The dc and impulse benches run their own trim search in each sample.

| Row | Limit | Samples read | Worst | Mean | Sigma | Status |
|---|---|---|---|---|---|---|
| dc_mean_mismatch | at most 0.02 FS | 0 of 5 | not run | | | |
| dc_swing_mismatch | at most 0.3 V | 0 of 5 | not run | | | |
| convert_mismatch | at most 64 clocks | 0 of 5 | not run | | | |
| impulse_mismatch | at most 10 % | 5 of 5 | 4.636 | 2.883 | 1.26 | met on the schematic |
| comparator_offset | printed only mV | 20 of 20 | -21.5 | -5.3 | 10.1 | measured on the schematic (stretch) |

## Runs

| Corner | Bench | Netlist | Commit | Date | signoff exit |
|---|---|---|---|---|---|
| slow_hot | restart | Schematic of decoder, bias, dac_slow, ota | c2c32e3 | 2026-12-21 11:03 UTC | 0 |
| slow_hot | stability | Schematic of bias, decoder, dac_slow, ota | c2c32e3 | 2026-12-21 11:04 UTC | 0 |
| slow_hot | startup | Schematic of bias | c2c32e3 | 2026-12-21 11:06 UTC | 0 |
| slow_hot | quantizer | Configured netlists | c2c32e3 | 2026-12-21 11:06 UTC | 0 |
| slow_hot | noise | Schematic of bias, decoder, dac_slow, ota | c2c32e3 | 2026-12-21 11:08 UTC | 0 |
| slow_hot | trim | Schematic of bias, ota, decoder, dac_slow | c2c32e3 | 2026-12-21 11:08 UTC | 0 |
| slow_hot | impulse | Schematic of bias, ota, decoder, dac_slow | d4ea2e0 | 2026-12-21 10:13 UTC | 0 |
| fast_cold | restart | Schematic of decoder, bias, dac_slow, ota | c2c32e3 | 2026-12-21 11:03 UTC | 0 |
| fast_cold | stability | Schematic of bias, decoder, dac_slow, ota | c2c32e3 | 2026-12-21 11:04 UTC | 0 |
| fast_cold | startup | Schematic of bias | c2c32e3 | 2026-12-21 11:07 UTC | 0 |
| fast_cold | quantizer | Configured netlists | c2c32e3 | 2026-12-21 11:07 UTC | 0 |
| fast_cold | noise | Schematic of bias, decoder, dac_slow, ota | c2c32e3 | 2026-12-21 11:09 UTC | 0 |
| fast_cold | trim | Schematic of bias, ota, decoder, dac_slow | c2c32e3 | 2026-12-21 11:09 UTC | 0 |
| fast_cold | impulse | Schematic of bias, ota, decoder, dac_slow | 635b495 | 2026-12-21 10:15 UTC | 0 |
| fast_hot_low | restart | Schematic of decoder, bias, dac_slow, ota | c2c32e3 | 2026-12-21 11:03 UTC | 0 |
| fast_hot_low | stability | Schematic of bias, decoder, dac_slow, ota | c2c32e3 | 2026-12-21 11:04 UTC | 0 |
| fast_hot_low | startup | Schematic of bias | c2c32e3 | 2026-12-21 11:06 UTC | 0 |
| fast_hot_low | quantizer | Configured netlists | c2c32e3 | 2026-12-21 11:06 UTC | 0 |
| fast_hot_low | noise | Schematic of bias, decoder, dac_slow, ota | c2c32e3 | 2026-12-21 11:08 UTC | 0 |
| fast_hot_low | trim | Schematic of bias, ota, decoder, dac_slow | c2c32e3 | 2026-12-21 11:08 UTC | 0 |
| fast_hot_low | impulse | Schematic of bias, ota, decoder, dac_slow | 6e3930a | 2026-12-21 10:19 UTC | 0 |
| ss_bcs_cold | restart | Schematic of decoder, bias, dac_slow, ota | c2c32e3 | 2026-12-21 11:03 UTC | 0 |
| ss_bcs_cold | stability | Schematic of bias, decoder, dac_slow, ota | c2c32e3 | 2026-12-21 11:05 UTC | 0 |
| ss_bcs_cold | startup | Schematic of bias | c2c32e3 | 2026-12-21 11:08 UTC | 0 |
| ss_bcs_cold | quantizer | Configured netlists | c2c32e3 | 2026-12-21 11:08 UTC | 0 |
| ss_bcs_cold | noise | Schematic of bias, decoder, dac_slow, ota | c2c32e3 | 2026-12-21 11:10 UTC | 0 |
| ss_bcs_cold | trim | Schematic of bias, ota, decoder, dac_slow | c2c32e3 | 2026-12-21 11:10 UTC | 0 |
| ss_bcs_cold | impulse | Schematic of bias, ota, decoder, dac_slow | 6e3930a | 2026-12-21 10:22 UTC | 0 |
| ff_wcs_hot | restart | Schematic of decoder, bias, dac_slow, ota | c2c32e3 | 2026-12-21 11:03 UTC | 0 |
| ff_wcs_hot | stability | Schematic of bias, decoder, dac_slow, ota | c2c32e3 | 2026-12-21 11:04 UTC | 0 |
| ff_wcs_hot | startup | Schematic of bias | c2c32e3 | 2026-12-21 11:06 UTC | 0 |
| ff_wcs_hot | quantizer | Configured netlists | c2c32e3 | 2026-12-21 11:06 UTC | 0 |
| ff_wcs_hot | noise | Schematic of bias, decoder, dac_slow, ota | c2c32e3 | 2026-12-21 11:08 UTC | 0 |
| ff_wcs_hot | trim | Schematic of bias, ota, decoder, dac_slow | c2c32e3 | 2026-12-21 11:08 UTC | 0 |
| ff_wcs_hot | impulse | Schematic of bias, ota, decoder, dac_slow | 002efde | 2026-12-21 10:25 UTC | 0 |
| tt, mismatch | dc_mismatch | not read | not run |  |  |
| tt, mismatch | impulse_mismatch | Schematic of bias, ota, decoder, dac_slow | 7ba8b97 | 2026-12-21 12:40 UTC | 0 |
| tt, mismatch | offset | Schematic of decoder | ac0f9f0 | 2026-12-21 12:43 UTC | 0 |
