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
by itself within a few microseconds of the supply ramp, and the bitstream mean is
within 0.02 FS of a DC input at most 64 clocks after the supplies reach 90%. The
integrators recover from either rail within 2 us.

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

TRIM_TABLE

## Performance

Every figure below comes from one sign-off run on a clean clone, RUN_LABEL. The
blocks are simulated from their SPICE netlists, and the core (comparator, latch,
retiming flip-flop and fast DAC) from its extracted layout. The model's rows
simulate the real-number model with the block parameters that the same run
measured at that corner. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C,
wcs resistors and capacitors) and fast (ff, 1.32 V, 85 C, bcs resistors and
capacitors).

<!-- performance table: begin -->
<!-- performance table: end -->

PERFORMANCE_NOTES

## Errors after RC trim

ERRORS_AFTER_TRIM

## Beyond the locked corners

CROSSINGS

## Plots

![Model output spectrum at tt](model_spectrum.png)

SPECTRUM_NOTE

![Loop impulse samples, model against transistors](impulse_agreement.png)

IMPULSE_NOTE

![The drawn core](core_layout.png)

The drawn core holds the clock buffer, the StrongARM comparator with its
common-centroid input pair, the SR latch, the retiming flip-flop, the fast DAC with
its interleaved Rfast legs and Cff banks of equal units, and the bitstream buffer.
It measures CORE_SIZE and passes DRC and LVS in its own sign-off
(`signoff/core.toml`).
