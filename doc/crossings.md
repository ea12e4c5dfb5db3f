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
| restart | | no bench in the configuration yet | no bench in the configuration yet | no bench in the configuration yet | no bench in the configuration yet | no bench in the configuration yet |
| ota_pm | at least 60 deg | 66.63 | 53.82 (missed on the schematic) | 55.07 (missed on the schematic) | 53.59 (missed on the schematic) | 66.29 |
| cmfb_pm | at least 45 deg | 77.35 | 66.29 | 67.11 | 65.31 | 78.71 |
| startup | at most 10 us | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 | ramp_us 1: 0; ramp_us 1000: 0 |
| quantizer | at most 5 ns | 1.241 | 0.5556 | 0.7103 | 1.532 | 0.5469 |
| noise | at most 15 uVrms | 82.4 (missed on the schematic) | 58.58 (missed on the schematic) | 76.59 (missed on the schematic) | 63.84 (missed on the schematic) | 76.58 (missed on the schematic) |
| trim | at most 4.8 % | 5.051 (missed on the schematic) | 4.967 (missed on the schematic) | 2.799 | 3.028 | 3.628 |
| trim code, 40 kHz mode | | 0 | 7 | 5 | 7 | 0 |
| trim code, 10 kHz mode | | 0 | 7 | 5 | 7 | 0 |
| impulse | at most 10 % | 10 kHz mode: failed (the baseline drifts 0.57 units from the ideal loop); 40 kHz mode: failed (the baseline drifts 0.52 units from the ideal loop) | 10 kHz mode: 5.633; 40 kHz mode: 12.17 (missed on the schematic) | 10 kHz mode: 6.08; 40 kHz mode: 2.201 | 10 kHz mode: 3.993; 40 kHz mode: 9.308 | 10 kHz mode: failed (the baseline drifts 0.56 units from the ideal loop); 40 kHz mode: failed (the baseline drifts 0.50 units from the ideal loop) |

## Mismatch at tt

Each sample draws the kit's local mismatch with a fixed seed (seeds 1 to N): threshold, mobility, width and length of every MOS instance by its area, and sheet resistance, width and length of every rsil and area of every cmim. The dc and impulse benches run their own trim search in each sample.

| Row | Limit | Samples read | Worst | Mean | Sigma | Status |
|---|---|---|---|---|---|---|
| dc_mean_mismatch | at most 0.02 FS | vin -0.5: 5 of 5; vin 0.5: 5 of 5 | vin -0.5: 0.00781; vin 0.5: 0.00781 | vin -0.5: 0.006248; vin 0.5: 0.001562 | vin -0.5: 0.00349; vin 0.5: 0.00349 | met on the schematic |
| dc_swing_mismatch | at most 0.3 V | vin -0.5: 5 of 5; vin 0.5: 5 of 5 | vin -0.5: 0.3019; vin 0.5: 0.293 | vin -0.5: 0.2881; vin 0.5: 0.2804 | vin -0.5: 0.0128; vin 0.5: 0.00816 | missed on the schematic |
| convert_mismatch | at most 64 clocks | vin -0.5: 5 of 5; vin 0.5: 5 of 5 | vin -0.5: 42; vin 0.5: 42 | vin -0.5: 41.4; vin 0.5: 41.2 | vin -0.5: 0.548; vin 0.5: 0.447 | met on the schematic |
| impulse_mismatch | at most 10 % | 5 of 5 | 8.397 | 6.497 | 1.72 | met on the schematic |
| comparator_offset | printed only mV | 20 of 20 | 36.5 | 4.6 | 14.3 | measured on the schematic (stretch) |

## Runs

| Corner | Bench | Netlist | Commit | Date | signoff exit |
|---|---|---|---|---|---|
| slow_hot | stability | Schematic of decoder, ota | 7e26847 | 2026-12-20 23:32 UTC | 0 |
| slow_hot | startup | Schematic of bias | 7e26847 | 2026-12-20 23:34 UTC | 0 |
| slow_hot | quantizer | Schematic of decoder, core | 7e26847 | 2026-12-20 23:34 UTC | 0 |
| slow_hot | noise | Schematic of bias, decoder, dac_slow, ota | 7e26847 | 2026-12-20 23:34 UTC | 1 |
| slow_hot | trim | Schematic of bias, ota, decoder, dac_slow, core | 7e26847 | 2026-12-20 23:35 UTC | 1 |
| slow_hot | impulse | Schematic of bias, ota, decoder, dac_slow, core | 7e26847 | 2026-12-20 23:35 UTC | 1 |
| fast_cold | stability | Schematic of decoder, ota | 7e26847 | 2026-12-20 23:40 UTC | 1 |
| fast_cold | startup | Schematic of bias | 7e26847 | 2026-12-20 23:40 UTC | 0 |
| fast_cold | quantizer | Schematic of decoder, core | 7e26847 | 2026-12-20 23:40 UTC | 0 |
| fast_cold | noise | Schematic of bias, decoder, dac_slow, ota | 7e26847 | 2026-12-20 23:41 UTC | 1 |
| fast_cold | trim | Schematic of bias, ota, decoder, dac_slow, core | 7e26847 | 2026-12-20 23:41 UTC | 1 |
| fast_cold | impulse | Schematic of bias, ota, decoder, dac_slow, core | 7e26847 | 2026-12-20 23:42 UTC | 1 |
| fast_hot_low | stability | Schematic of decoder, ota | 7e26847 | 2026-12-20 23:44 UTC | 1 |
| fast_hot_low | startup | Schematic of bias | 7e26847 | 2026-12-20 23:44 UTC | 0 |
| fast_hot_low | quantizer | Schematic of decoder, core | 7e26847 | 2026-12-20 23:44 UTC | 0 |
| fast_hot_low | noise | Schematic of bias, decoder, dac_slow, ota | 7e26847 | 2026-12-20 23:45 UTC | 1 |
| fast_hot_low | trim | Schematic of bias, ota, decoder, dac_slow, core | 7e26847 | 2026-12-20 23:45 UTC | 0 |
| fast_hot_low | impulse | Schematic of bias, ota, decoder, dac_slow, core | 7e26847 | 2026-12-20 23:45 UTC | 0 |
| ss_bcs_cold | stability | Schematic of decoder, ota | 7e26847 | 2026-12-20 23:48 UTC | 1 |
| ss_bcs_cold | startup | Schematic of bias | 7e26847 | 2026-12-20 23:50 UTC | 0 |
| ss_bcs_cold | quantizer | Schematic of decoder, core | 7e26847 | 2026-12-20 23:50 UTC | 0 |
| ss_bcs_cold | noise | Schematic of bias, decoder, dac_slow, ota | 7e26847 | 2026-12-20 23:51 UTC | 1 |
| ss_bcs_cold | trim | Schematic of bias, ota, decoder, dac_slow, core | 7e26847 | 2026-12-20 23:51 UTC | 0 |
| ss_bcs_cold | impulse | Schematic of bias, ota, decoder, dac_slow, core | 7e26847 | 2026-12-20 23:52 UTC | 0 |
| ff_wcs_hot | stability | Schematic of decoder, ota | 7e26847 | 2026-12-20 23:54 UTC | 0 |
| ff_wcs_hot | startup | Schematic of bias | 7e26847 | 2026-12-20 23:54 UTC | 0 |
| ff_wcs_hot | quantizer | Schematic of decoder, core | 7e26847 | 2026-12-20 23:54 UTC | 0 |
| ff_wcs_hot | noise | Schematic of bias, decoder, dac_slow, ota | 7e26847 | 2026-12-20 23:54 UTC | 1 |
| ff_wcs_hot | trim | Schematic of bias, ota, decoder, dac_slow, core | 7e26847 | 2026-12-20 23:54 UTC | 0 |
| ff_wcs_hot | impulse | Schematic of bias, ota, decoder, dac_slow, core | 7e26847 | 2026-12-20 23:55 UTC | 1 |
| tt, mismatch | dc_mismatch | Schematic of bias, ota, decoder, dac_slow, core | 7e26847 | 2026-12-20 23:57 UTC | 1 |
| tt, mismatch | impulse_mismatch | Schematic of bias, ota, decoder, dac_slow, core | c685d80 | 2026-12-21 00:24 UTC | 0 |
| tt, mismatch | offset | Schematic of core, decoder | c56dab1 | 2026-12-21 00:45 UTC | 0 |
