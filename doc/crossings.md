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
| restart | at most 2 us | 0.118 | 0.088 | 0.068 | 1000 (missed on the schematic) | 0.102 |
| ota_pm | at least 60 deg | 75.82 | 66.52 | 68.57 | 61.21 | 70.98 |
| cmfb_pm | at least 45 deg | 77.99 | 64.03 | 66.59 | 66.59 | 68.71 |
| startup | at most 10 us | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 |
| quantizer | at most 5 ns | 3.099 | 1.368 | 1.504 | 4.266 | 1.277 |
| noise | at most 15 uVrms | 14.3 | 9.596 | 12.46 | 10.07 | 13.87 |
| trim | at most 4.8 % | 4.706 | 4.574 | 3.852 | 2.472 | 4.093 |
| trim code, 40 kHz mode | | 0 | 7 | 5 | 7 | 0 |
| trim code, 10 kHz mode | | 0 | 7 | 5 | 7 | 0 |
| impulse | at most 10 % | 10 kHz mode: failed (the baseline drifts 0.65 units from the ideal loop); 40 kHz mode: 6.655 (the bench's print, the row not measured) | 10 kHz mode: 4.514; 40 kHz mode: 9.854 | 10 kHz mode: 7.579; 40 kHz mode: 2.54 | 10 kHz mode: 2.125 (the bench's print, the row not measured); 40 kHz mode: failed (the baseline drifts 0.61 units from the ideal loop) | 10 kHz mode: failed (the baseline drifts 0.61 units from the ideal loop); 40 kHz mode: 3.26 (the bench's print, the row not measured) |

## Mismatch at tt

Each sample draws the kit's local mismatch with a fixed seed (seeds 1 to N): threshold, mobility, width and length of every MOS instance by its area, and sheet resistance, width and length of every rsil and area of every cmim. The dc and impulse benches run their own trim search in each sample.

| Row | Limit | Samples read | Worst | Mean | Sigma | Status |
|---|---|---|---|---|---|---|
| dc_mean_mismatch | at most 0.02 FS | vin -0.5: 5 of 5; vin 0.5: 5 of 5 | vin -0.5: 0.00781; vin 0.5: 0.00781 | vin -0.5: 0.00781; vin 0.5: 0.003124 | vin -0.5: 0; vin 0.5: 0.00428 | met on the schematic |
| dc_swing_mismatch | at most 0.3 V | vin -0.5: 5 of 5; vin 0.5: 5 of 5 | vin -0.5: 0.2535; vin 0.5: 0.2536 | vin -0.5: 0.2517; vin 0.5: 0.2497 | vin -0.5: 0.0011; vin 0.5: 0.00304 | met on the schematic |
| convert_mismatch | at most 64 clocks | vin -0.5: 5 of 5; vin 0.5: 5 of 5 | vin -0.5: 48; vin 0.5: 49 | vin -0.5: 45.2; vin 0.5: 46.8 | vin -0.5: 3.83; vin 0.5: 1.48 | met on the schematic |
| impulse_mismatch | at most 10 % | 5 of 5 | 4.655 | 2.885 | 1.27 | met on the schematic |
| comparator_offset | printed only mV | 20 of 20 | -21.5 | -5.3 | 10.1 | measured on the schematic (stretch) |

## Runs

| Corner | Bench | Netlist | Commit | Date | signoff exit |
|---|---|---|---|---|---|
| slow_hot | restart | Schematic of decoder, bias, dac_slow, ota | 8b0f1b1 | 2026-12-21 07:26 UTC | 0 |
| slow_hot | stability | Schematic of bias, decoder, dac_slow, ota | b45d67e | 2026-12-21 06:39 UTC | 0 |
| slow_hot | startup | Schematic of bias | b45d67e | 2026-12-21 06:40 UTC | 0 |
| slow_hot | quantizer | Configured netlists | b45d67e | 2026-12-21 06:40 UTC | 0 |
| slow_hot | noise | Schematic of bias, decoder, dac_slow, ota | b45d67e | 2026-12-21 06:41 UTC | 0 |
| slow_hot | trim | Schematic of bias, ota, decoder, dac_slow | 8b0f1b1 | 2026-12-21 07:04 UTC | 0 |
| slow_hot | impulse | Schematic of bias, ota, decoder, dac_slow | 8b0f1b1 | 2026-12-21 07:06 UTC | 1 |
| fast_cold | restart | Schematic of decoder, bias, dac_slow, ota | 8b0f1b1 | 2026-12-21 07:28 UTC | 0 |
| fast_cold | stability | Schematic of bias, decoder, dac_slow, ota | b45d67e | 2026-12-21 06:43 UTC | 0 |
| fast_cold | startup | Schematic of bias | b45d67e | 2026-12-21 06:45 UTC | 0 |
| fast_cold | quantizer | Configured netlists | b45d67e | 2026-12-21 06:45 UTC | 0 |
| fast_cold | noise | Schematic of bias, decoder, dac_slow, ota | b45d67e | 2026-12-21 06:46 UTC | 0 |
| fast_cold | trim | Schematic of bias, ota, decoder, dac_slow | 8b0f1b1 | 2026-12-21 07:08 UTC | 0 |
| fast_cold | impulse | Schematic of bias, ota, decoder, dac_slow | 8b0f1b1 | 2026-12-21 07:10 UTC | 0 |
| fast_hot_low | restart | Schematic of decoder, bias, dac_slow, ota | 8b0f1b1 | 2026-12-21 07:30 UTC | 0 |
| fast_hot_low | stability | Schematic of bias, decoder, dac_slow, ota | b45d67e | 2026-12-21 06:40 UTC | 0 |
| fast_hot_low | startup | Schematic of bias | b45d67e | 2026-12-21 06:41 UTC | 0 |
| fast_hot_low | quantizer | Configured netlists | b45d67e | 2026-12-21 06:41 UTC | 0 |
| fast_hot_low | noise | Schematic of bias, decoder, dac_slow, ota | b45d67e | 2026-12-21 06:42 UTC | 0 |
| fast_hot_low | trim | Schematic of bias, ota, decoder, dac_slow | 8b0f1b1 | 2026-12-21 07:12 UTC | 0 |
| fast_hot_low | impulse | Schematic of bias, ota, decoder, dac_slow | 8b0f1b1 | 2026-12-21 07:14 UTC | 0 |
| ss_bcs_cold | restart | Schematic of decoder, bias, dac_slow, ota | 8b0f1b1 | 2026-12-21 07:31 UTC | 1 |
| ss_bcs_cold | stability | Schematic of bias, decoder, dac_slow, ota | b45d67e | 2026-12-21 06:45 UTC | 0 |
| ss_bcs_cold | startup | Schematic of bias | b45d67e | 2026-12-21 06:47 UTC | 0 |
| ss_bcs_cold | quantizer | Configured netlists | b45d67e | 2026-12-21 06:47 UTC | 0 |
| ss_bcs_cold | noise | Schematic of bias, decoder, dac_slow, ota | b45d67e | 2026-12-21 06:47 UTC | 0 |
| ss_bcs_cold | trim | Schematic of bias, ota, decoder, dac_slow | 8b0f1b1 | 2026-12-21 07:16 UTC | 0 |
| ss_bcs_cold | impulse | Schematic of bias, ota, decoder, dac_slow | 8b0f1b1 | 2026-12-21 07:19 UTC | 1 |
| ff_wcs_hot | restart | Schematic of decoder, bias, dac_slow, ota | 8b0f1b1 | 2026-12-21 07:34 UTC | 0 |
| ff_wcs_hot | stability | Schematic of bias, decoder, dac_slow, ota | b45d67e | 2026-12-21 06:40 UTC | 0 |
| ff_wcs_hot | startup | Schematic of bias | b45d67e | 2026-12-21 06:41 UTC | 0 |
| ff_wcs_hot | quantizer | Configured netlists | b45d67e | 2026-12-21 06:41 UTC | 0 |
| ff_wcs_hot | noise | Schematic of bias, decoder, dac_slow, ota | b45d67e | 2026-12-21 06:42 UTC | 0 |
| ff_wcs_hot | trim | Schematic of bias, ota, decoder, dac_slow | 8b0f1b1 | 2026-12-21 07:22 UTC | 0 |
| ff_wcs_hot | impulse | Schematic of bias, ota, decoder, dac_slow | 8b0f1b1 | 2026-12-21 07:24 UTC | 1 |
| tt, mismatch | dc_mismatch | Schematic of bias, ota, decoder, dac_slow | 9143a7d | 2026-12-21 08:12 UTC | 0 |
| tt, mismatch | impulse_mismatch | Schematic of bias, ota, decoder, dac_slow | 8b0f1b1 | 2026-12-21 07:16 UTC | 0 |
| tt, mismatch | offset | Schematic of decoder | 8b0f1b1 | 2026-12-21 07:23 UTC | 0 |
