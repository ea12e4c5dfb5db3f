# Ocadel

Ocadel is a second-order, single-bit, continuous-time sigma-delta modulator for
the sensor hub of a wearable health patch, on IHP SG13G2. Two active-RC
integrators form a feedback loop. A StrongARM comparator samples the second
integrator on the rising clock edge, an SR latch holds the decision, and a
flip-flop on the analog supply retimes it on the falling edge, so the excess loop
delay is half a period in both modes. A fast path into the second integrator's
summing node compensates that delay: a resistor for the integrating term and a
capacitor for the direct step at the quantizer input. The loop coefficients come
from the measured shape of each feedback pulse by the chain-of-integrators
method, computed by the project's own calculator (`python/ocadel/loop.py`).

| Mode pin | Bandwidth | Clock | Oversampling |
|---|---|---|---|
| MODE = 1 | 40 kHz | 10.24 MHz | 128 |
| MODE = 0 | 10 kHz | 2.56 MHz | 128 |

Full scale is 0.8 V peak-to-peak differential. A 3-bit code on TRIM2..TRIM0
trims the integrating capacitors in geometric steps of 1.096, and the datasheet
gives the code for each corner.

```
             Rin        C1                  Rint2       C2
 INP/INN ---/\/\---+----||----+      +-----/\/\---+----||----+
                   |  OTA1    |--x1--+            |  OTA2    |--x2--> StrongARM --> SR latch --Q
          Rdac1 ---+----------+          Rfast ---+----------+        (CLK rise)             |
            |                            Cff  ----+                                          D
        slow DAC <----------------------- fast DAC <------------------ retime FF (CLK fall) --+--> BS
                      TRIM2..0 --> thermometer decoder --> C1, C2 and Cff banks
```

## Results

Every figure below comes from one sign-off run, `.ci/run` on a clean clone of
commit 4fae6a7 on eight cores (2026-12-21), at the three locked corners (tt:
1.2 V, 27 C; slow: ss, 1.08 V, 0 C, wcs passives; fast: ff, 1.32 V, 85 C, bcs
passives). The blocks are simulated from their SPICE netlists and the core
(quantizer, retiming flip-flop and fast DAC) from its extracted layout. The model
rows simulate the real-number model with the parameters that the same run measured
on those blocks at each corner. The run ended SIGNOFF PASS for both
configurations, and the CI run of the same commit on two cores gave the same
figures. `doc/datasheet.md` gives the same run's table with its typical column.

| Row | Limit | Measured, worst | Where | Simulated on | Status |
|---|---|---|---|---|---|
| impulse, samples 1 to 8 | at most 10% | 7.03% | fast, 10 kHz mode | transistors | met |
| dc_mean | at most 0.02 FS | 0.0156 FS | slow, -0.5 FS | transistors | met |
| dc_swing | at most 0.3 V | 0.259 V | fast, +0.5 FS | transistors | met, 14% margin |
| convert, clocks from supply ramp | at most 64 | 50 | slow, -0.5 FS | transistors | met |
| convert_tt, -6 dBFS tone | at most 0.02 FS | 0.0052 FS | tt, 40 kHz mode | transistors | met |
| psrr, worst of 20 samples | at least 50 dB | 54.6 dB | slow | schematic | met |
| noise, 1 Hz to 40 kHz | at most 15 uVrms | 14.3 uVrms | slow, 85 C | schematic, .noise | met |
| quantizer, 1 mV | at most 5 ns | 4.30 ns | slow, 0 C | extracted core | met |
| power, 40 kHz mode | at most 500 uW | 437 uW | tt | transistors | met |
| ota_pm | at least 60 deg | 66.5 deg | fast, 0 C | schematic, extracted core | met |
| cmfb_pm | at least 45 deg | 64.0 deg | fast, 0 C | schematic, extracted core | met |
| startup | at most 10 us | 0 us | every corner, both ramps | schematic | met |
| sndr_10k, -6 dBFS tone | at least 72 dB | 79.6 dB | fast | model | met, and the 76 dB stretch row |
| sndr_40k, -6 dBFS tone | at least 72 dB | 80.4 dB | fast | model | met |
| agreement, model against transistors | at most 5% | 2.06% | fast, 40 kHz mode | model, transistors | met |
| decimator | 0 mismatches | 0 | | RTL, Icarus | met |
| reset | 0 unknown outputs | 0 | | RTL, Icarus | met |
| route | 0 violations | 0 | | routed layout | met |
| setup_slack, 5% derate | at least 0 ns | 7.02 ns | slow Liberty | routed layout | met |
| hold_slack, 5% derate | at least 0 ns | 0.158 ns | fast Liberty | routed layout | met |
| restart, common-mode recovery from a rail (project row) | at most 2 us | 0.12 us | slow, 85 C | transistors | met |
| trim (project row) | at most 4.8% | 4.70% | slow, 85 C, 10 kHz mode | transistors | met |
| decoder (project row) | 0 lines | 0 | every corner | schematic | met |

Transistors means the schematic blocks with the extracted core. The impulse errors
of the other runs are 6.53% (tt, 10 kHz), 3.35% (slow, 40 kHz), 2.11% (tt, 40 kHz),
1.85% (fast, 40 kHz) and 1.12% (slow, 10 kHz). The model's SNDR is 80.4 to 81.5 dB
in the 40 kHz mode and 79.6 to 80.5 dB in the 10 kHz mode over the three corners,
and its impulse samples agree with the transistors' within 1.19 to 2.06%. The four
planted faults (`tests/faults/`) were all caught. `signoff/pending` lists what is
not met. The corners beyond the locked three and the mismatch runs are in
`doc/crossings.md`.

### Trim codes

Each trimmed bench searches its own mode's code at the corner it simulates. At the
locked corners the codes are 4 (tt, 27 C), 2 (slow, 0 C) and 5 (fast, 85 C) in both
modes. `doc/datasheet.md` gives the code and residual at each corner and
temperature end.

## Getting started

You need the machine's `signoff` command, ngspice 45, Icarus Verilog 12 or later,
Yosys with slang, OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with
pip, and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run`
installs Icarus from Debian when it is missing; the others must be on the machine.
Two commands do all the set-up on a fresh machine:

```
make          # installs the Python packages, builds the gm/ID tables, runs the sign-off
make check    # the same, plus the Python tests; CI runs this through .ci/run
```

`signoff` is the project's sign-off tool, and only its last line `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`, which is the one list of what is not met or not built yet.
While you design, run one bench at one corner:

```
signoff sim signoff/ocadel.toml trim --corner tt
make pulses   # feedback pulses of both modes and the calculator's element values
make nodeset  # operating-point guesses of the noise, psrr, stability and restart decks, after a block or layout change
make layout   # the drawn core, build/gds/core.gds
make crossings mismatch   # the corners beyond the locked three, and mismatch (doc/crossings.md)
make decimator flow       # the decimator's Icarus bench and its OpenROAD flow, outside the sign-off
make datasheet RUN=abc1234   # the datasheet's plots and table from the last sign-off run
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | analog input, common mode 0.6 V, full scale 0.4 V differential |
| VREFP, VREFN | in | DAC references, 0.8 V and 0.4 V |
| VCM | in | common mode of the integrators, 0.6 V |
| CLK | in | 10.24 or 2.56 MHz, duty 50 +/- 2% |
| MODE | in | 1 for the 40 kHz mode, 0 for the 10 kHz mode |
| TRIM2..TRIM0 | in | RC trim code, binary |
| BS | out | bitstream on VDDD, 1 for +FS |
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V, 0 to 85 C |

## Blocks

| File | Block |
|---|---|
| `circuits/bias.spice` | beta multiplier on rsil with a start-up branch that turns itself off, 5 uA to each OTA |
| `circuits/ota.spice` | fully differential two-stage Miller OTA: large replica-biased first-stage loads, a CMFB amplifier that steers the input tail and the output sinks, bias that follows the trim code |
| `circuits/int1.spice`, `int2.spice` | integrators: OTA, input legs of each mode, trimmed capacitor bank |
| `circuits/dac_slow.spice` | slow NRZ DAC, one Rdac1 leg per mode, selected by its own switches |
| `circuits/decoder.spice` | static thermometer decoder of the trim code |
| `circuits/core.spice` | clock buffer, StrongARM, SR latch, retiming flip-flop, fast DAC, bitstream buffer; drawn by `layout/core.py` |
| `circuits/sdm.spice` | the modulator |
| `rtl/sinc3.sv` | sinc3 decimator by 32, 16-bit output with saturation and a valid strobe |
| `model/sdm.sv` | real-number model of the loop |

## Verification

Every bench is an ngspice deck in `benches/`. The RC-dependent benches
(`impulse`, `dc`, `sine`) are command benches, each in its own module in
`python/ocadel/benches/`, and `python3 -m ocadel.bench NAME` runs one of them.
Each first runs the trim search (`python/ocadel/trim_search.py`) at the corner
being simulated, in the bench's own mode, and then the bench's deck with that
code. The search measures the code nearest nominal and moves one code at a time,
and each new code runs one settling segment before it is measured. The ngspice
runner that every command bench uses is in `python/ocadel/harness.py`, and the
runs of two loop-filter copies (`impulse`, `agreement`, `pulses`) are in
`python/ocadel/loop_filter.py`. Every bench that holds the core simulates its
extracted layout (`make extracted`), with its parallel fingers and MIM units
merged. Measurements on waveforms are in `python/ocadel/measure.py` and have
their own tests in `tests/python/`.

A closed-loop run (`dc`, `sine`) is made as two ngspice runs of the same deck. The
first covers the 1 us supply ramp at a T/50 step limit, up to a quarter period
after rising clock edge 14 (edge 4 in the 10 kHz mode), and writes every net. The
second holds the modulator's nets at those values by `.ic` and runs the rest at
T/25, with the supplies at their final levels and the tone's phase carried on. The
bench joins the two runs' waveforms. A run that stops with 'timestep too small' is
made again on a finer grid (T/51 and T/53 on the ramp, T/26, T/50 and T/51 after
it), and the bench's log says so.

### Real-number model

`model/sdm.sv` is a real-number model of the loop for Icarus Verilog 13
(`iverilog -g2012`). Two command benches run it with parameters that they take
from the blocks at the corner being simulated, through the same kit models:

| Parameter | Block simulation |
|---|---|
| r1, r2 | the trim search at the corner: both integrators' effective RC at the chosen code |
| edges of the slow, fast resistive and fast capacitive paths | the search's segment at that code, from the flip-flop's falling edge, on the extracted core |
| tau1, tau2 | first-order lags fitted to both integrators' response in that segment |
| a1, a2, a3 | the loop coefficient calculator on those edges and lags (`python/ocadel/parameters.py`) |
| gain1, gain2 | the OTAs' open-loop gain at 1 Hz in `benches/noise.sp` at that code |
| noise | the `.noise` estimate of `benches/noise.sp` in the mode's band, injected as white noise of the same in-band power |

The `model` bench runs a -6 dBFS tone in each mode for 2^15 clocks after 512 of
settling, coherent in bin 41 of the 128 in the band, and prints the SNDR
(`python/ocadel/spectrum.py`: Hann window, the tone bin and two either side as
signal, bins 3 to 128 as noise and distortion). The `agreement` bench drives the
model and the transistors (two copies of the loop filter, started at VCM) with the
same doublet pattern, and prints the largest difference of impulse samples 1 to 8
as % of the transistors' largest sample. Time in the model is counted in clock
periods, the DAC level of one is full scale, and the states are in units. Each
half period is cut into 16 steps that start at its clock edge, and the lags use
exact exponential updates, so the ideal loop's impulse samples are n + 1 to
within rounding.

| Quantity | Equation |
|---|---|
| DAC level of path p (slow, fast_r, fast_c) | v_p(t) = b before + sum over recent edges of (b_k - b_(k-1)) e_p(t - t_k) |
| first integrator | dz1/dt = (u + n - a1 v_slow - z1 / gain1) / r1 |
| its settling lag | tau1 dx1/dt = z1 - x1 |
| second integrator | dz2/dt = (x1 - a2 v_fast_r - z2 / gain2) / r2 |
| direct step | w = z2 - a3 v_fast_c |
| its settling lag | tau2 dy/dt = w - y |

The comparator takes q = (y > 0) on each rising edge, and the flip-flop takes d on
each falling edge and drives bs and the DAC (b = +1 for a 1). Each path's edge
response e_p is 0 before its edge, linear between the values of its table, and 1
after the table ends. The run starts at the first rising edge with z1 = x1 = 0,
the DAC at -1 and z2 = -a3, so y starts at zero as in the transistor benches. The
noise n is a seeded Gaussian sequence with one value a step.

| Module | Ports |
|---|---|
| `sdm_loop` | clk, u (real, FS), d, q, bs |
| `sdm` | clk, u, bs, with q tied to d as in the circuit's top |

The clock must have a 50% duty cycle and the period of the parameter file. An
edge more than 5% away from its expected time stops the run. Without a
`+params=FILE` plusarg the model is the ideal loop (r1 = r2 = 1, gains of 1e30,
no lag, a = 1, 2, 0.875, step edges, no noise, 97.65625 ns). A parameter file holds
one `name value` pair a line, and `#` starts a comment. It must give every name
exactly once, or the run stops.

| Name | Meaning |
|---|---|
| period_s | clock period, s |
| r1, r2 | effective RC over nominal |
| gain1, gain2 | integrator DC gain in state units |
| tau1, tau2 | settling lags, periods (0 for none) |
| a1, a2, a3 | loop coefficients |
| noise_density | input-referred one-sided noise density, FS per root Hz (0 for none) |
| seed | seed of the noise |
| edge_step | time step of the edge tables, periods |
| edge_slow, edge_fast_r, edge_fast_c | count, then that many values of the edge response from the falling edge, at most 7 periods long |

You run the model from Python through `python/ocadel/model.py`.
`run_tone(parameters, folder, amplitude, cycles, clocks, settle)` runs
`model/tone_tb.sv` closed loop and returns the bits after settling.
`run_pattern(parameters, folder, bits)` runs `model/pattern_tb.sv` open loop, with
bit n on d from 2 ns after rising edge n, and returns y at the rising edges. Each
folder compiles its testbench once. A missing tool, a failed run or a short or
unparsed output raises `ModelError`. `python/ocadel/spectrum.py` gives the SNDR of
a Hann-windowed bitstream from its signal bins (the tone bin and two either side)
and the other bins from 3 to the band edge.

The tone run of the 40 kHz mode (2^15 + 512 clocks, -6 dBFS at bin 43 of 128) was
timed with `run_tone` while other jobs shared the machine. It took 19 CPU seconds
with the ideal parameters, where the model gives an SNDR of 83.9 dB. With
2.8-period edge tables, lags of 0.16 and 0.24 T, gains of 800 and 600 and
1.7e-7 FS per root Hz of noise, it took 26 CPU seconds.

### Decimator

The sinc3 decimator (`rtl/sinc3.sv`) is checked by an Icarus testbench,
`benches/decimator_tb.sv`, which drives the bitstream on the falling edge of a
10.24 MHz clock. Every output and the dvalid strobe at every clock are compared
with a direct convolution of the mapped bits (+1 or -1) with the sinc3 kernel,
in which bits before a reset count as zero. The records run in one simulation:

| Record | Clocks | Outputs |
|---|---|---|
| all ones | 320 | 5984 and 27808 with dvalid low, then 32767 (32768 saturated) |
| all zeros | 320 | falling to -32768 |
| -6 dBFS tone at 10 kHz from `model/sdm.sv` | 2061 | must reach 40% of full scale of either sign |
| the same tone after a reset in the middle of a block | 2048 | restart as after the first reset |

The bench prints `failures`, the mismatches judged by the decimator row, and
`unknown_outputs`, the clock edges after the first reset at which dout or dvalid
holds an X or Z, judged by the reset row. `python/ocadel/logic.py` compiles and
runs it, and fails when Icarus is missing, the compile or the run fails, or a
figure is missing, repeated or unreadable. You can run it with `make decimator`,
which also fails on any mismatch, or with
`signoff sim signoff/ocadel.toml decimator --corner tt`. The planted logic fault
`tests/faults/sinc3_saturation_dropped.patch` drops the output saturation, so all
ones wrap to -32768 and the decimator row fails.

### Decimator flow

`flow/run.py` takes `rtl/sinc3.sv` through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2) into `build/flow/`,
with the slang front end, the slow and fast Liberty as the flow's two corners, and
the 10.24 MHz clock of `flow/sinc3.sdc` with a 5% derate each way. It then times the
routed design with its extracted parasitics one corner at a time, and prints
`route_violations` (the detailed router's last count), `setup_slack_ns` at the slow
corner and `hold_slack_ns` at the fast corner. A failed step, a missing report or
an input that the routed netlist leaves unconnected fails the bench. You can run it
with `make flow`.

### Simulation cost

The sign-off spends its time in the transients of the whole modulator. A `dc`
clock at tt accepts about 104 time points at a T/50 step limit, at 3.3 Newton
iterations a point, and 87% of the CPU goes into the device models: 475 sg13_lv
instances (PSP 103 through OSDI, 162 of them in the extracted core) and 108 rsil
segments. The points gather in the 2.4 ns after each clock edge, where the
comparator, the latch, the flip-flop and both DACs switch, so the T/25 limit after
the supply ramp takes only about 10% off (`doc/design_notes.md`, "The closed-loop
runs"). `dc` and `sine` are 60% of the CPU.

The table is written by `scripts/cpu_table.py` from two `.ci/run` runs of 4fae6a7 on
clean clones with an empty HOME, one under `taskset -c 0,1` on an otherwise idle
machine and one on all eight cores. A run's minutes count from the birth of its log
to its last file, with one single-threaded ngspice a core, so they stand for its CPU
minutes alone (two cores) and under CI's load (eight cores). The flow's are wall
minutes on its four threads. Searches count the trim searches, and retries the runs
made again after 'timestep too small'. Rows with a prefix belong to the core's
configuration and to the planted faults.

| Bench | Runs | Clocks a run | Trim searches | CPU minutes, two cores | Longest run, two cores | Retries, two cores | CPU minutes, eight cores | Longest run, eight cores | Retries, eight cores |
|---|---|---|---|---|---|---|---|---|---|
| agreement | 6 | search, .noise, 2 copies x 12, model | 6 | 5.2 | 1.0 | 0 | 6.1 | 1.1 | 0 |
| dc | 6 | search, ramp 14, then 306 | 6 | 32.8 | 6.3 | 1 | 35.3 | 6.7 | 1 |
| decimator | 1 | Icarus | 0 | 0.0 | 0.0 | 0 | 0.0 | 0.0 | 0 |
| decoder | 3 | 8 codes | 0 | 0.0 | 0.0 | 0 | 0.1 | 0.0 | 0 |
| flow | 1 | OpenROAD on 4 threads | 0 | 3.1 | 3.1 | 0 | 2.2 | 2.2 | 0 |
| impulse | 6 | search, start point, 2 copies x 12 | 6 | 6.6 | 1.2 | 0 | 7.4 | 1.3 | 0 |
| model | 3 | 2 searches, 2 .noise, 2 x (512 + 2^15) in the model | 6 | 2.2 | 0.8 | 0 | 2.4 | 0.9 | 0 |
| noise | 6 | .noise | 0 | 0.1 | 0.0 | 0 | 0.1 | 0.0 | 0 |
| psrr | 60 | ac | 0 | 1.3 | 0.0 | 0 | 1.5 | 0.0 | 0 |
| quantizer | 6 | 9.5 | 0 | 1.4 | 0.3 | 0 | 1.4 | 0.3 | 0 |
| restart | 6 | 2 x 0.6 us, 3 x 2.5 us | 0 | 1.2 | 0.2 | 0 | 1.5 | 0.3 | 0 |
| sine | 2 | search, ramp 14 or 4, then 370 or 380 | 2 | 13.4 | 7.0 | 1 | 14.9 | 7.9 | 1 |
| stability | 6 | ac | 0 | 1.0 | 0.2 | 0 | 1.0 | 0.2 | 0 |
| startup | 12 | ramp | 0 | 0.1 | 0.0 | 0 | 0.1 | 0.0 | 0 |
| trim | 6 | 2 searches | 12 | 2.3 | 0.6 | 0 | 2.4 | 0.5 | 0 |
| core: quantizer | 6 | 9.5 | 0 | 2.6 | 0.6 | 0 | 2.5 | 0.5 | 0 |
| fault rfast_leg_half_length: agreement | 6 | search, .noise, 2 copies x 12, model | 6 | 5.2 | 0.9 | 0 | 5.3 | 1.0 | 0 |
| fault sinc3_saturation_dropped: decimator | 1 | Icarus | 0 | 0.0 | 0.0 | 0 | 0.0 | 0.0 | 0 |
| fault startup_left_on: startup | 12 | ramp | 0 | 0.1 | 0.0 | 0 | 0.1 | 0.0 | 0 |
| all | | | | 78.8 | | | 84.3 | | |

| Stage | Two cores | Eight cores |
|---|---|---|
| core's configuration, with the Python tests beside it | 2.2 minutes | 0.7 minutes |
| the modulator's rows | 35.5 minutes | 10.4 minutes |
| the modulator's planted faults | 5.3 minutes | 2.8 minutes |
| `.ci/run` in all | 42.5 minutes | 13.9 minutes |

The stage times are signoff's own. Both runs ended SIGNOFF PASS for both
configurations with the same figures. A planted fault gets the cores divided by the
number of faults, so on two cores the six `agreement` runs of the Rfast fault run one
after another. Every retry was at the supply ramp of the 10 kHz `sine` run, or after
the ramp of the `dc` run at slow, vin +0.5 (6.2 us), which passed at T/26.

Before this cost work, the CI run of 4552918 took 54.9 minutes under `taskset -c
0,1`, beside a run of 932e549 on cores 2 and 3 that took 41.8 minutes (the same
simulated files as 4fae6a7): 100.6 and 78.8 CPU minutes in their runs. The review
of 4552918 had measured 118.0 minutes on two cores and 30.3 on eight on a slower
machine.

## Documents

- `doc/datasheet.md`: the user guide, with the performance table, trim codes and plots
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them
- `doc/design_notes.md`: design failures met, with cause and fix
- `doc/crossings.md`: the crossing corners and the mismatch runs, written by `scripts/crossings.py`
- `doc/core_layout.png`: the drawn core, drawn by `scripts/plot_layout.py`
- `doc/model_spectrum.png`, `doc/impulse_agreement.png`: the datasheet's plots, drawn by
  `scripts/plot_datasheet.py` from a sign-off run (`make datasheet`)
