# Ocadel datasheet

Ocadel converts a differential analog input into a single-bit stream, and a sinc3
decimator turns that stream into 16-bit words. It is a second-order,
continuous-time sigma-delta modulator on IHP SG13G2, made for the sensor hub of a
wearable health patch. Two active-RC integrators form a feedback loop. A StrongARM
comparator samples the second integrator on the rising clock edge, an SR latch
holds the decision, and a flip-flop on the analog supply retimes it on the falling
edge, so every feedback pulse starts half a period after its decision. A resistor
and a capacitor from the fast DAC into the second integrator compensate that
delay. The loop coefficients come from the measured shape of each feedback pulse
by the chain-of-integrators method (Kohandel and Yavari, "A systematic time-based
approach for analysis and compensation of excess loop delay in continuous-time
sigma-delta modulators exceeding one clock cycle", sections 2 and 3).

| Mode pin | Signal band | Clock | Oversampling | Output words |
|---|---|---|---|---|
| MODE = 1 | 40 kHz | 10.24 MHz | 128 | 320 kS/s |
| MODE = 0 | 10 kHz | 2.56 MHz | 128 | 80 kS/s |

Full scale is 0.8 V peak-to-peak differential (0.4 V differential peak) around a
common mode of 0.6 V. The supplies run from 1.08 to 1.32 V, and the IP works from
0 to 85 C.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | analog input, common mode 0.6 V; a source impedance Rs adds a gain error of Rs/Rin (Rin is 32 kOhm in the 40 kHz mode and 128 kOhm in the 10 kHz mode) |
| VREFP, VREFN | in | DAC references, 0.8 V and 0.4 V, decoupled with 100 pF |
| VCM | in | common mode of the integrators, 0.6 V |
| CLK | in | 10.24 or 2.56 MHz, duty cycle 50 +/- 2%, jitter under 10 ps rms |
| MODE | in | 1 for the 40 kHz mode, 0 for the 10 kHz mode |
| TRIM2..TRIM0 | in | RC trim code, binary, 0 to 7 |
| BS | out | bitstream on VDDD, 1 for positive full scale, changes after the falling clock edge |
| VDDA | supply | analog supply, 1.08 to 1.32 V |
| VDDD | supply | supply of the bitstream buffer, 1.08 to 1.32 V |
| VSS | supply | ground |

The decimator `sinc3` is synthesisable SystemVerilog (`rtl/sinc3.sv`) that you place
in the digital domain of the sensor hub.

| Port | Direction | Function |
|---|---|---|
| clk | in | the modulator's clock |
| rst_n | in | asynchronous reset, active low |
| bs | in | the modulator's bitstream, sampled on the rising edge |
| dout[15:0] | out | two's complement output word |
| dvalid | out | high for one clock with each new word |

## Operation

Drive CLK at the clock of the mode that MODE selects, and set TRIM2..TRIM0 to the
code for your process corner and temperature (Trim codes, below). The bias starts
by itself and has settled by the time the supply reaches 90%, for ramps of 1 us and
1 ms. The bitstream mean over 32 clocks is within 0.02 FS of a DC input within 64
clocks of the supply ramp (50 at worst in the `dc` bench). Each integrator's common
mode returns from either supply rail within 2 us (0.12 us at worst in the `restart`
bench, with the loop open and the inputs balanced). After an overload that drives
both integrators differentially to a rail, the closed loop does not recover within
2 us.

The decimator maps each bit to +1 or -1 and filters it with three integrators and
three combs at a decimation of 32. A word is the sum of the mapped bits over the
94-tap sinc3 kernel, so a DC input of x FS reads 32768 x, and all ones saturate at
+32767 instead of wrapping to -32768. The filter's group delay is 46.5 clocks.
After a reset, dvalid stays low for the first two words, because the filter is not
full yet, and rises for one clock with every word from the third on.

## Trim codes

Every integrating capacitor (C1, C2 and the Cff bank with C2) is trimmed by one
3-bit code in geometric steps of 1.096, through a thermometer decoder. The code
that your silicon needs follows its RC product, which spreads from 0.71 to 1.48 of
nominal over the resistor and capacitor tolerances and the resistors' temperature
coefficient. The table gives the code that the trim search chose at each corner
and temperature end, with the residual RC error of the worse integrator after
trim.

| Corner | 40 kHz mode, 0 C | 40 kHz mode, 85 C | 10 kHz mode, 0 C | 10 kHz mode, 85 C |
|---|---|---|---|---|
| tt, 1.2 V | 5 (2.50%) | 2 (0.77%) | 5 (4.11%) | 2 (0.73%) |
| slow: ss, 1.08 V, wcs | 2 (1.74%) | 0 (3.89%) | 2 (1.20%) | 0 (4.70%) |
| fast: ff, 1.32 V, bcs | 7 (4.64%) | 5 (1.62%) | 7 (3.33%) | 5 (3.62%) |

At the three corners of the performance table the codes are 4 at tt and 27 C
(residual 1.70% in the 40 kHz mode, 3.23% in the 10 kHz mode), 2 at slow and 0 C,
and 5 at fast and 85 C, the same in both modes. These come from the `trim` bench and
the searches of the other trimmed benches in the CI run of 4fae6a7. The search
itself is a measurement on the two integrators, so a production test can run the
same steps on silicon. The codes at the corners beyond these three are in
`doc/crossings.md`.

## Performance

Every figure below comes from one sign-off run on a clean clone, the CI run of commit 4fae6a7 on eight cores (2026-12-21), which ended SIGNOFF PASS. The
blocks are simulated from their SPICE netlists, and the core (comparator, latch,
retiming flip-flop and fast DAC) from its extracted layout. The model's rows
simulate the real-number model with the block parameters that the same run
measured at that corner. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C,
wcs resistors and capacitors) and fast (ff, 1.32 V, 85 C, bcs resistors and
capacitors).

<!-- performance table: begin -->
<!-- written by scripts/datasheet_tables.py from the CI run of 4fae6a7 -->
| Row | Limit | tt corner | Worst | Where | Simulated on |
|---|---|---|---|---|---|
| impulse | at most 10 % | 6.528 % | 7.027 % | fast mode=0 | schematic blocks, extracted core |
| dc_mean | at most 0.02 FS | 0.00781 FS | 0.01562 FS | slow vin=-0.5 | schematic blocks, extracted core |
| dc_swing | at most 0.3 V | 0.2525 V | 0.2593 V | fast vin=0.5 | schematic blocks, extracted core |
| convert | at most 64 clocks | 48 clocks | 50 clocks | slow vin=-0.5 | schematic blocks, extracted core |
| convert_tt | at most 0.02 FS | 0.00519 FS | 0.00519 FS | tt mode=1 | schematic blocks, extracted core |
| psrr | at least 50 dB | 58.85 dB | 54.58 dB | slow sample 10 | schematic |
| noise | at most 15 uVrms | 13.31 uVrms | 14.3 uVrms | slow temp=85 | schematic, .noise estimate |
| quantizer | at most 5 ns | 2.228 ns | 4.3 ns | slow temp=0 | extracted core |
| power | at most 500 uW | 436.9 uW | 436.9 uW | tt vin=-0.5 | schematic blocks, extracted core |
| ota_pm | at least 60 deg | 69.46 deg | 66.52 deg | fast temp=0 | schematic blocks, extracted core |
| cmfb_pm | at least 45 deg | 70.97 deg | 64.02 deg | fast temp=0 | schematic blocks, extracted core |
| startup | at most 10 us | 0 us | 0 us | tt ramp_us=1 temp=0 | schematic |
| sndr_10k | at least 72 dB | 80.37 dB | 79.6 dB | fast | model |
| sndr_40k | at least 72 dB | 80.77 dB | 80.44 dB | fast | model |
| sndr_10k_stretch | at least 76 dB (stretch) | 80.37 dB | 79.6 dB | fast | model |
| agreement | at most 5 % | 1.294 % | 2.058 % | fast mode=1 | model and transistors, extracted core |
| decimator | at most 0 mismatches | no corner | 0 mismatches | RTL | RTL, Icarus |
| reset | at most 0 outputs | no corner | 0 outputs | RTL | RTL, Icarus |
| route | at most 0 violations | no corner | 0 violations | routed layout | routed layout |
| setup_slack | at least 0 ns | no corner | 7.019 ns | slow Liberty, 1.08 V, 125 C | routed layout |
| hold_slack | at least 0 ns | no corner | 0.158 ns | fast Liberty, 1.32 V, -40 C | routed layout |
| trim | at most 4.8 % | 4.105 % | 4.699 % | slow temp=85 | schematic blocks, extracted core |
| restart | at most 2 us | 0.115 us | 0.12 us | slow temp=85 | schematic blocks, extracted core |
| decoder | at most 0 lines | 0 lines | 0 lines | tt | schematic |
<!-- performance table: end -->

The tt column is the worst of the tt runs of a row (both temperature ends, both
modes or both DC inputs where the row has them), and psrr is the worst of 20
mismatch samples at each corner. Noise is the input-referred `.noise` estimate
integrated from 1 Hz to 40 kHz in the 40 kHz mode at code 4. ngspice has no periodic
noise analysis, so the clocked parts' noise is not in it. The model's SNDR
includes a white noise of the same in-band power as the `.noise` estimate at the
searched code in each mode (10.8 to 12.4 uVrms), and no clock jitter or
distortion of the integrators. The decimator's slack is that of the routed design
with its extracted parasitics and a 5% derate, timed with the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell Liberty, whose temperatures
bracket the specification's 0 to 85 C.

The four planted faults of the sign-off were all caught in the same run: a
start-up device left on (startup row), one half of the comparator's input pair
swapped in the layout (LVS of the core), the 40 kHz P leg of Rfast drawn at half
length (agreement row; 9.6% at tt in the 40 kHz mode in a `signoff sim` of a
patched copy), and the decimator's
saturation dropped (decimator row).

## Errors after RC trim

All errors are stated with the trim code that the search chose at the corner
being simulated. After trim the worse integrator's RC is within 4.70% of nominal at
every corner and temperature end (slow, 85 C, 10 kHz mode), against the 4.8% that
eight geometric codes can hold.

| Error after trim | tt | slow | fast |
|---|---|---|---|
| impulse samples 1 to 8 against the ideal loop, 40 kHz mode | 2.14% | 3.32% | 1.82% |
| the same, 10 kHz mode | 6.53% | 1.11% | 7.03% |
| bitstream mean minus the DC input, worse of -0.5 and +0.5 FS | 0.0078 FS | 0.0156 FS | 0.0078 FS |
| model impulse against the transistors, worse mode | 1.26% | 1.21% | 2.04% |

In the 10 kHz mode at tt and fast both integrators sit on the same side of nominal
after trim (2.8 and 3.2% long at tt, code 4), so the loop gain falls by their sum
and the impulse samples rise about 0.94 a clock instead of 1. The model predicts
this from the two measured RC values (5.60% against the transistors' 6.53% at tt).
The impulse error moves by about 1.8 times the RC residual, so a crossing with a
residual near 4.8% can reach the 10% limit: at slow_hot in the 10 kHz mode it is
9.98%.

## Beyond the locked corners

The three locked corners do not reach every combination that the ranges allow.
Each block's shortest bench and the impulse bench also ran at five crossings
(`make crossings`, outside CI), and every row held there. `doc/crossings.md` has
every figure with its run.

| Crossing | Transistors, passives, supply, temperature | Worst figures |
|---|---|---|
| slow_hot | ss, wcs, 1.08 V, 85 C | impulse 9.98% (10 kHz mode), trim 4.71%, noise 14.3 uVrms |
| fast_cold | ff, bcs, 1.32 V, 0 C | impulse 9.82% (40 kHz mode), trim 4.57%, ota_pm 66.5 deg |
| fast_hot_low | ff, bcs, 1.08 V, 85 C | impulse 7.58% (10 kHz mode), trim 3.85% |
| ss_bcs_cold | ss, bcs, 1.08 V, 0 C | impulse 3.90%, ota_pm 61.2 deg, quantizer 4.27 ns |
| ff_wcs_hot | ff, wcs, 1.32 V, 85 C | impulse 8.71% (10 kHz mode), noise 13.9 uVrms |

The impulse error is largest where the trim residual is, at the ends of the
code range (code 0 at slow_hot and ff_wcs_hot, code 7 at fast_cold), because
sample 8 moves by about 1.8 times the residual. A fourth trim bit would halve it.

Mismatch was drawn at tt with fixed seeds (`make mismatch`, outside CI). Over five
samples the impulse error is 1.13 to 4.64% in the 40 kHz mode (each sample with its
own trim search), against 2.14% without mismatch. The dc runs over mismatch were
not repeated on the final design, because they take about 20 minutes each here.
Their last run, on commit 4eb0938 with the same circuits and the same dc deck, gave
at most 0.0078 FS of mean error, 0.254 V of swing and 49 clocks to convert over five
samples at each DC input. The comparator's input offset over 20 samples is -5.3 mV on
average with a sigma of 10.1 mV (-21.5 to 20.5 mV). It adds at the quantizer input,
where one unit is 75 mV, so the loop shapes it with the quantization error. Supply rejection is measured over 20 mismatch
samples in every CI run (the psrr row).

## Plots

![Model output spectrum at tt](model_spectrum.png)

The model's output spectrum at tt for a -6 dBFS tone in bin 41 of 2^15 clocks
(12.8 kHz in the 40 kHz mode, 3.2 kHz in the 10 kHz mode), with the block
parameters that the `model` bench measured in the CI run of 4fae6a7. The dashed line
is the band edge. In band the floor is the injected `.noise` estimate, and the
second-order shaping rises above it from about the band edge.

![Loop impulse samples, model against transistors](impulse_agreement.png)

Impulse samples 1 to 8 of the loop at each corner, from the `agreement` bench of
the same run: the transistors (both integrators, the slow DAC and the extracted
core, two copies started at VCM) and the model driven by the same bits. The lower
plots give the difference as % of the transistors' largest sample, against the 5%
of the agreement row.

![The drawn core](core_layout.png)

The drawn core holds the clock buffer, the StrongARM comparator with its
common-centroid input pair, the SR latch, the retiming flip-flop, the fast DAC with
its interleaved Rfast legs and Cff banks of equal units, and the bitstream buffer.
It measures 951.6 by 170.6 um (0.162 mm2) and passes DRC and LVS in its own sign-off
(`signoff/core.toml`).
