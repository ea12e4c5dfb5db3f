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

RESULTS_TABLE

## Getting started

You need the machine's `signoff` command, ngspice 45, Python 3 with pip, and the
IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). Two commands do all the
set-up on a fresh machine:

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
| `circuits/ota.spice` | fully differential two-stage Miller OTA with continuous-time CMFB |
| `circuits/int1.spice`, `int2.spice` | integrators: OTA, input legs of each mode, trimmed capacitor bank |
| `circuits/dac_slow.spice` | slow NRZ DAC, one Rdac1 leg per mode, selected by its own switches |
| `circuits/decoder.spice` | static thermometer decoder of the trim code |
| `circuits/core.spice` | clock buffer, StrongARM, SR latch, retiming flip-flop, fast DAC, bitstream buffer |
| `circuits/sdm.spice` | the modulator |

## Verification

Every bench is an ngspice deck in `benches/`. The RC-dependent benches
(`impulse`, `dc`, `sine`) are run by `python/ocadel/bench.py`, which first runs
the trim search at the corner being simulated, in the 40 kHz mode, and then the
bench's own deck with that code in either mode. Measurements on waveforms are in
`python/ocadel/measure.py` and have their own tests in `tests/python/`.

CPU_TABLE

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them
- `doc/design_notes.md`: design failures met, with cause and fix
