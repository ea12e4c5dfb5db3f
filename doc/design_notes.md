# Design notes

Each entry is a failure met while designing, with its cause and the fix taken.
Figures are from the schematic at the corner named, from the bench named.

## Bias

- **Start-up pull-up too strong.** The first pull-up of the start-up node (PMOS
  0.15/10 um with its gate at VSS) drew 0.4 to 0.9 uA and left the node at 0.45 V
  at ss and 1.32 V, close to turning the start-up device on in normal running.
  The pull-up is now gated from the cascode gate node and built from two 20 um
  long devices in series, which draws 36 nA.
- **Start-up too late on a 1 us ramp.** The weak pull-up could not follow the
  ramp, so the core started at its end and took 0.79 us to settle. A 54 fF
  capacitor from the start-up node to VDDA and shorter mirror devices bring the
  1% settling to 0.15 us after 90% supply (`startup` bench, every corner).
- **A stuck bias cannot be made by removing the start-up device.** With the
  start-up device removed, the core still starts from leakage, 3.2 us late at
  tt, 0 C on a 1 us ramp. Holding the start-up device on (gate at VDDA) is caught
  by the `startup` measure, which then prints 1000 us.

## Slow DAC

- **Wide single fingers simulate with the wrong resistance.** A 60 um PMOS drawn
  as one finger showed 3.1 kOhm against 106 Ohm with six fingers at ss, and a
  130 um NMOS 26 Ohm against 56 Ohm with 26 fingers at tt. Every wide switch is
  drawn with fingers of 5 um or less.
- **Switch resistance moves with VDDA.** At ss the NMOS that passes VREFN
  changes by about -124 Ohm/V (360 um) and the PMOS, through its body at VDDA,
  by +73 Ohm/V (60 um). The pair is sized so that the two nearly cancel in the
  differential current, leaving -51, +30 and +31 Ohm/V at slow, tt and fast.

## Quantizer core

- **Latch hysteresis.** A NAND SR latch fed straight from the StrongARM outputs
  loaded them by an amount that depended on the held state, and both 1 mV
  decisions repeated the previous bit. An inverter now buffers each comparator
  output ahead of a NOR latch, and 0.2 mV resolves after a 50 mV opposite
  decision.
- **Slow DAC edge at the slow corner.** With 6 um switches the DAC level came
  3.1 ns after the falling edge at ss, 1.08 V, 0 C, because the NMOS that passes
  VREFN has only about 0.1 V of overdrive and slewed Cff. 40 um switches with
  stronger NAND and NOR drivers bring it to 1.10 ns.
- **Fast DAC ends switched with unequal edges.** Each reference end of a leg was
  driven by one PMOS (to VREFP) or one NMOS (to VREFN), each from its own gate.
  The end that falls then crossed mid-level 140 ps before the one that rises at
  tt and fast, and 140 ps after it at slow. Their mean moved by up to 124 mV
  (fast, 85 C), which Cff couples into both summing nodes of the second
  integrator. Each switch is now a transmission gate, and the P and N legs of a
  mode share one pair of gate lines, so that both ends start on the same gate
  edges. The residue comes from the NMOS that passes VREFN, whose overdrive
  spreads from 0.1 V (slow) to 0.5 V (fast) while the PMOS keeps about 0.3 V.
  No single PMOS-to-NMOS ratio balances all three corners, and 1.25 splits the
  spread between them. A wider B driver and a stronger first clock stage keep
  the level within 1.0 ns at slow.

  | `quantizer` bench, schematic, 40 kHz legs | tt, 0 C | slow, 0 C | fast, 85 C |
  |---|---|---|---|
  | skew of the mid-level crossings, before | 142 ps | 140 ps | 137 ps |
  | common-mode move of the two ends, before | 89 mV | 36 mV | 124 mV |
  | DAC level after the falling edge, before | 0.75 ns | 1.24 ns | 0.53 ns |
  | skew, after | 23 ps | 73 ps | 11 ps |
  | common-mode move, after | 34 mV | 27 mV | 26 mV |
  | DAC level, after | 0.57 ns | 0.97 ns | 0.38 ns |

  The figures come from `signoff sim signoff/ocadel.toml quantizer --corner
  tt,slow,fast --schematic` before and after the change.
- **Rfast segments too long to draw.** The kit's rsil PCell draws at most 1 mm,
  and the 10 kHz legs had four segments of 4466 um a side. Each quarter of a
  10 kHz leg is now five segments of 893.2 um, which keeps the leg's length and
  adds 16 resistors to the whole DAC. One 992.4 um segment drawn alone extracts
  in Magic as one rsil of 992.4 um (`signoff extract` on a one-device cell), and
  its body becomes a floating node of 132 fF that touches the terminals through
  20 aF.
- **Cff steps would not keep their ratios once drawn.** Each bank had a base and
  seven thermometer legs of different sizes. It is now built from equal square
  units of cnom / 1.413 / 29, with 29 at the base and 3, 3, 3, 4, 4, 4 and 5 in
  the legs, which holds every code within 0.7% of cnom x 1.096^code / 1.413.
  `layout/core.py` reads cff1, cff0, the segment lengths and the unit counts from
  `circuits/dac_fast.spice`, so a new calculator run needs no edit of the layout.

### Layout

The core is drawn by `layout/core.py` (`make layout`) with the kit's PCells and
written to `build/gds/core.gds`. It measures 951.6 um across (0.162 mm2). The 48
rsil segments of Rfast lie across the top, the P and N segments of each mode in
alternate rows. Below them, each leg's switches sit under its Cff bank, next to
the resistor ends, and the gates and the logic follow to the right with the
decoupling capacitors above them. Every other net joins on a Metal3 track of the
channel at the bottom. `scripts/plot_layout.py` draws the picture below.

![core layout](core_layout.png)

The StrongARM is drawn mirror-symmetric about the middle of its NMOS row, with
half of its PMOS on either side. The input pair is four 1 um halves in ABBA order
between shorted dummies, and the tail is two halves at the ends. Its inner nodes
and inputs rise to their own tracks above the row, with VSS shields between the
pairs. The two nodes of a pair run side by side and swap tracks at the axis, so
that each sees what its mirror image sees. The extracted wiring of XN and XP, and
of OUTN and OUTP, then agrees within 0.03 fF.

| `signoff run signoff/core.toml -j 2`, extracted | tt, 0 C | tt, 85 C | slow, 0 C | slow, 85 C | fast, 0 C | fast, 85 C |
|---|---|---|---|---|---|---|
| resolve 1 mV (limit 5 ns) | 2.17 ns | 1.84 ns | 4.27 ns | 3.10 ns | 1.37 ns | 1.28 ns |
| DAC level after the falling edge | 1.00 ns | 0.99 ns | 1.76 ns | 1.65 ns | 0.66 ns | 0.67 ns |
| skew of the reference ends | 27 ps | 22 ps | 156 ps | 104 ps | 20 ps | 17 ps |
| common-mode move of the reference ends | 32 mV | 27 mV | 42 mV | 34 mV | 36 mV | 29 mV |

That run passes DRC, LVS and the quantizer row and catches the planted layout
fault. The extracted netlist holds the schematic's 48 rsil segments and its Cff
units (220 then, 304 since the Cff bank follows the placed C2 bank) with the two decoupling capacitors, and 345 transistors against the
schematic's 161, because Magic writes each finger of a multi-finger device, each
half of the input pair and tail, and the two dummies as devices of their own.

- **Command benches lost the extracted core's inner nets.** The `impulse` and
  `pulses` decks probe `xcorea.xdac.xp1.r3` and `xcorea.xdac.xp1.ref` and set
  `xcorea.xff.s1` by `.ic`. In the extracted netlist these nets are named
  `xdac_xp1_r3`, `xdac_xp1_ref` and `xff_s1` inside the flat core, and `signoff`
  renames such nets only in plain decks, so ngspice ignored the `.ic` lines and
  stopped on the probes. The bench runner now writes those names itself when the
  core is extracted (`Simulation.inner_nets`, tested in
  `tests/python/test_bench_nodes.py`). The nets between the Rfast quarters are
  labelled in the layout, so that they keep their names in the extraction.

- **Extracted comparator decided 1 mV the wrong way.** With every net on the
  shared channel and the pair in a plain ABBA row, XN carried 25.8 fF of wiring
  against 23.8 fF on XP, and CK coupled 7.2 fF into XN against 2.7 fF into XP.
  The extracted core then missed two decisions at tt. Balancing only the total
  capacitance of each pair, with the pairs on their own tracks and the shorter
  track run on, left an offset of +1.5 mV at slow, 0 C, because a node's rises
  still ran beside different neighbours than its partner's. Drawing the whole
  comparator as a mirror image about one axis, with the pair tracks swapped at
  that axis, brings the offset to -0.1 mV at slow, 0 C and -0.3 mV at fast, 85 C,
  against +0.1 mV on the schematic at slow. The offsets come from a scratch deck
  that ramps the input from -4 to +4 mV over 40 clocks, run on the schematic and
  on the extracted core with `signoff sim`. That deck is not kept in the project.
- **Extracted core too slow.** The first drawn core that decided correctly
  resolved 1 mV in 3.9 ns at tt, and its DAC level came 1.75 ns after the falling
  edge. Minimum devices drove 25 to 45 fF of wiring each, much of it to a
  neighbour that swings the other way (CK and CKB, S1 and S2, QI and QB), and the
  resistor ends and Cff plates crossed the whole block. With each leg's switches
  under its bank next to the resistor ends and the tracks 1 um apart, it still
  took 5.1 ns at slow, 0 C. The supply tracks now run under the signal tracks, at
  the bottom of the channel. The clock driver (6/3 um), the comparator's latch
  pair (3 um), the SR latch (inverters 1.2/0.6 um, NOR gates 2.4/1.2 um, output
  4/2 um) and the flop's master output and slave gate (2.4/1.2 um) are larger.
  The extracted core then resolves in 4.27 ns at slow, 0 C. On the schematic the
  larger devices cost 0.4 ns there (1.92 ns against 1.49 ns).
- **B and BB apart by 270 ps in the extracted core.** BB comes one inverter after
  B, and that inverter drove 34 fF of wiring on S2, so the two legs' gate lines
  turned on 230 ps apart at slow, 0 C. A 4.8/2.4 um inverter brings the skew of
  the reference ends there from 300 ps to about 160 ps. The rest comes from the
  wiring of B, BB and the gate lines, which the schematic does not see.

## OTA and integrators

The OTA is a two-stage Miller amplifier. An NMOS pair of 1000 um2 a device feeds
PMOS loads of 1440 um2 (gm/ID 8 at 21 uA), biased from a quarter-size replica, and a
PMOS output stage drives the integrating capacitors. One common-mode amplifier
compares the sensed output common mode with VCM and steers both the whole input tail
(from its VCM side) and the output sinks (from its sense side). Its bias diode has
seven legs on the trim decoder's THB lines, so every current in the amplifier
follows the trim code.

- **Mirror ratios off by 40 to 60% (first cut).** The tail drew 57.7 uA instead of 40
  and the sinks 81.6 instead of 50, because the diode was one 3 um finger and the
  copies used 12 to 15 um fingers, so the narrow-width effect skewed every ratio.
  Every mirror is now built from fingers of the diode's width.
- **Flicker noise of the first-stage loads.** The first cut's 12/0.5 um loads, driven
  by the CMFB amplifier, gave 58.6 to 82.4 uVrms against 15 (noise bench, worst at
  slow, 85 C). Three earlier attempts failed: large fixed loads with the CMFB into the
  tail (10.2 uVrms at fast, 0 C, but a second, railed state that the inductor benches
  found, and loads out of saturation at tt, 85 C), and a replica on the main tail
  (a high railed state). The fourth, now in the design, biases the large loads from a
  low-impedance replica (XMR1 to XMR3) and takes common mode through the tail and the
  sinks. The noise bench gives 10.4 and 13.3 uVrms at tt, 11.2 and 14.3 at slow, 9.6
  and 12.4 at fast (0 and 85 C, schematic OTA, run of the final OTA on a copy of the
  ota branch). The four 32 kOhm input and DAC resistors are most of what is left.
- **Railed second solution.** Every bench that finds its operating point through the
  bench inductors makes each OTA a follower, which also has a solution with both
  outputs at a rail. With the VCM side on the tail and the sense side on the sinks, a
  low output common mode turns the sinks off and a high one turns the pair off, so no
  railed state holds. The stability, noise and psrr decks still check that each
  output common mode ends within 10 mV of VCM and fail the row when it does not.
- **Common-mode offset under mismatch.** With a 5 uA CMFB amplifier, 1:15 and 1:16
  mirrors from single 1 um fingers and 4 um2 PMOS mirrors, the psrr bench's 20
  mismatch samples put the output common mode 4.1 mV (one sigma) from VCM, and 2 of 20
  at tt beyond 10 mV, so the row read 0 dB. A current error delta in the tail path
  needs 2 delta / (gm/ID) at the amplifier's input, about 4.5 mV for delta = 5% at
  gm/ID 22. Doubling the amplifier's current to 10 uA lets the mirrors run at 7.5 and
  8 to 1 from two-finger diodes, with twice the PMOS area. The spread fell to 2.7 to
  2.9 mV (means of -2.9 mV at slow and +2.4 mV at fast), every sample within 9 mV,
  and the common-mode margin rose from 50 to 64 degrees at fast, 0 C. Moving the
  pole-setting mirrors to 2 um length instead (8 um2 diodes) cut the spread only to
  3.8 mV and dropped the common-mode margin to 36 degrees at fast.
- **Operating point of the stability deck.** Newton starts from generated guesses,
  with source stepping as its fallback (see Simulation cost). Before that, source
  stepping alone found the point. In the 10 kHz mode the idle 40 kHz resistor legs float between off switches and
  the matrix went singular, so the deck adds 1 TOhm shunts (`rshunt`), at most 1 pA
  a node. At tt, 85 C with the schematic core, mode 0 and code 7, source stepping
  still fails and ngspice's transient fallback finds the point. Fixed 40 or 100
  source steps, gmin stepping, the front end's nodesets with Newton, and continuation
  from the previous point (ngspice starts every analysis from zero) each failed at
  other corners. With the extracted core and the flip-flop pulls below, source
  stepping finds every point at tt, slow and fast, both temperature ends, with no
  fallback (`signoff sim signoff/ocadel.toml stability` at each corner).
- **Flip-flop on its metastable point.** With the extracted core at slow, 0 C, the
  stability deck's operating point left B at 0.2 of VDDA, because source stepping
  ignores the nodesets and the held latch of the retiming flip-flop has a
  metastable solution. The deck's B check caught it. Two 1 MOhm pulls on the latch
  nodes now set B = 1, and they carry no current once the latch holds. The SR latch
  has two such pulls too, because source stepping left it metastable at tt.
- **Miller capacitor and nulling resistor.** 2.9 pF puts int1's crossover at 13 MHz at
  code 4, and 4.2 kOhm puts the zero near the second pole at codes 0 and 7. Because
  the bias follows the code, the differential margin stays between 66.6 and 75.9
  degrees over the corners and both temperature ends (stability bench).
- **Input pair gain.** The NMOS pair reaches gm/gds of only about 50 even at long L,
  so the loaded integrator gain is 60 to 62 dB at 1 kHz.
- **CMFB sense lag.** The 156 kOhm sense resistors (four times the output resistance)
  and about 1 pF of rsil substrate capacitance at the sense node form a lag near
  1 MHz, which the 1 pF sense capacitors bypass.

## Trim

- **Codes short of the span at two crossings (first OTA).** At slow, 85 C (ss, wcs,
  1.08 V) the smallest code left 9.6% and at fast, 0 C (ff, bcs, 1.32 V) the largest
  code 5.5%, both in the 40 kHz mode (`trim` bench). The passives alone span 2.09 in
  RC between those two corners, and the OTA's finite bandwidth added an unswitched
  share of 0.52 pF (first integrator) and 0.36 pF (second) to the 40 kHz mode's
  effective capacitance, which compressed its steps. `scripts/trim_legs.py` fits
  that law at both ends of the span and places the eight codes in equal ratio steps
  of the effective capacitance. On the first OTA one bank could not go under about
  4.9% in both modes (4.90% at slow, 85 C and 4.97% at fast, 0 C).
- **Bank placed on the first OTA, 5.3% on the redesigned one.** The redesigned OTA
  scales its bias with the trim code, so its bandwidth follows the trimmed
  capacitors, and the unswitched share fell to 0.07 pF on the first integrator and
  0.07 to 0.09 pF on the second in the 40 kHz mode (0.02 pF in the 10 kHz mode).
  The old bank then spanned too little at the fast end: 5.07% and 5.34% at code 7,
  fast_cold, 40 kHz mode. The placement was run again on sweeps of every code at
  both ends (`signoff sim benches/crossings.toml trim --corner slow_hot --at sweep=1
  --at temp=85`, and fast_cold at 0 C, schematic blocks with the extracted core).
  It gives the values below, with a predicted worst residual of 4.71% (first
  integrator) and 4.76% (second).

  | Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
  |---|---|---|---|---|---|---|---|---|
  | C1 (pF) | 5.642 | 6.202 | 6.817 | 7.493 | 8.235 | 9.050 | 9.946 | 10.929 |
  | C2 (pF) | 2.787 | 3.068 | 3.376 | 3.715 | 4.087 | 4.496 | 4.946 | 5.440 |

- **Cff bank off the new C2 law.** The Cff bank (29 units at the base, legs of 3 3
  3 4 4 4 5) followed the first C2 law, cnom x 1.096^code / 1.413. The C2 bank now
  steps by 1.0999 to 1.1006 from 0.6967 of nominal. `scripts/trim_legs.py` picks the
  fewest equal units that hold Cff/C2 within 0.35% at every code: 39 at the base and
  legs of 4 4 5 5 6 6 7 (76 units a bank, unit cnom / 55.886), which hold 0.34%.
  The smallest bank within 0.5% (30 at the base, 58 units) would leave no margin.
- **Search reads the end codes off after a jump.** The `trim` row on the new
  placement with the final Cff units, Rfast and Cff (`signoff sim
  signoff/ocadel.toml trim --corner tt`, slow and fast, schematic blocks with the
  extracted core) reads:

  | Corner | 40 kHz code | 40 kHz residual | 10 kHz code | 10 kHz residual |
  |---|---|---|---|---|
  | tt, 0 C | 5 | 2.40% | 5 | 4.11% |
  | tt, 85 C | 2 | 0.60% | 2 | 0.68% |
  | slow, 0 C | 2 | 1.54% | 2 | 1.20% |
  | slow, 85 C | 0 | 4.22% | 0 | 4.66% |
  | fast, 0 C | 7 | 5.09% | 7 | 3.33% |
  | fast, 85 C | 5 | 1.55% | 5 | 3.63% |

  Fast, 0 C is the fast_cold crossing, where the placement predicted 4.71% and
  4.76% at code 7. The same corner with every code measured in turn (`--at sweep=1
  --at temp=0`, run before the new Rfast and Cff) reads 0.9531 and 0.9526 at code
  7, a residual of 4.74%, but the search reaches code 7 from code 4 and reads 0.9515
  and 0.9498 (0.9515 and 0.9491 with the final fast DAC). At slow, 85 C the
  search reaches code 0 from code 4 and reads 1.0422, 0.43% above the law. Both
  errors push the ends outwards, in the 40 kHz mode, where the OTA's bandwidth
  stretch is largest, and in the direction of the previous code's stretch. So the
  measured slope still carries part of the previous code. A scratch copy of the
  search that holds code 7 for three segments after code 4 (fast, 0 C, 40 kHz mode,
  before the new Rfast and Cff) reads 0.9515 and 0.9498, then 0.9538 and 0.9546,
  then 0.9545 and 0.9550, so the code settles with a time constant of about 0.3 us and the settled residual there
  is 4.5%. The likely part is the OTA's bias, which now follows the code through its
  diode legs. That part was not isolated in a bench of its own. The placement has
  under 0.1% left at both binding ends (fast 40 kHz and slow 10 kHz), so no bank
  can absorb the 0.3% at the steps that it chose. A placement that allows half
  steps up to 4.79% instead of the smallest worst residual would widen the span by
  about 1% (first integrator) and 0.4% (second), enough for the search's reading,
  but every middle code would then sit near the limit. It was not tried. The search
  now runs each new code through one settling segment before the segment it
  measures. The row then reads 4.64% at fast, 0 C (40 kHz, code 7), 4.70% at
  slow, 85 C (10 kHz, code 0) and 4.11% at tt, 0 C (10 kHz, code 5), and is met at
  every corner and both temperature ends (`signoff sim signoff/ocadel.toml trim` at
  tt, slow and fast, extracted core).
- **Search windows too early at the slow corner.** The first search read each slope
  1.4 periods after the DAC edge and 0.8 periods after the input step. At ss, 1.08 V,
  85 C the second integrator settles with a tail of about 50 ns, which moved its ratio
  by up to -1.5% in the 40 kHz mode against a reference run with 12-period segments.
  The slope also drifts with the output level through the OTA's finite gain, so the
  reference takes the slope change at equal output level. The 40 kHz segment is now
  eight periods (windows from 3.9 periods after the edge and 2.15 after the step) and
  the 10 kHz one four, and the search is within 0.31% and 0.09% of the reference at
  tt, slow and fast. The first search chose the same codes everywhere.
- **Search cost.** The first search ran 45 periods, eight codes, in every trimmed
  bench and twice in the trim bench, 26 to 31 CPU seconds each. The search now runs
  ngspice in pipe mode: the transient stops at the end of each code's segment, the
  runner measures that code and sets the next one with `alter`, and
  `measure.next_trim_code` stops once the neighbours of the best code are measured or
  provably worse. It measures two or three codes, 7 to 15 CPU seconds a search at tt,
  slow and fast. The trim bench measures every code when its parameter sweep is 1,
  as `make crossings` runs it for the placement.
- **The modes' effective RC differ.** The first cut shortened the 40 kHz input legs
  so that both modes shared one code at tt. The gap comes from the OTA's bandwidth
  stretch, which scales with each mode's resistance and with the OTA's bandwidth at
  each corner, so a fixed leg correction matches the modes at one corner and code
  only. Each mode now has its own code: every trimmed bench searches in its own mode,
  which costs nothing more, and the trim bench prints both modes' codes and residuals.
- **A false convergence failure at the first stop.** ngspice reports the first stop
  of a transient with "doAnalyses: Too many iterations without convergence", though
  the run reached the stop time and resumes normally. The runner drops a doAnalyses
  line that follows "condition met: stop" and checks that the data reach the end of
  the segment.

## Loop and benches

- **Offset bench retried on the same time grid.** One of 20 mismatch samples of the
  comparator offset bench stopped with 'timestep too small', and the runner's two
  retries ran the same deck again, because its step limit was not the deck's stepdiv
  parameter. The offset deck now takes stepdiv like the other long decks.
- **Trim search too slow.** A search that reset the circuit for each of the
  eight codes took 140 CPU seconds, mostly in eight operating points with gmin
  stepping. The code now counts up during one transient, one code every five
  periods, with each integrator's input toggled in the middle of the segment, so
  one operating point serves all eight codes.
- **Static devices cost as much as switching ones.** Every transistor is
  evaluated at every iteration, and the three trim decoders alone took 30% of a
  closed-loop clock (41 s against 29 s for 20 clocks at tt). One decoder in the
  top now drives the three banks, because the lines are static.
- **Trim search railed after a coefficient change.** With the DAC held at +1,
  the second integrator's input only balanced the fast DAC for the coefficients
  of the day, and a larger a2 ramped it into the rail. The DAC and both inputs now
  change sign at every segment boundary, so nothing ramps away, and each input
  step is 0.6 FS so that the second integrator's settling after the Cff kick
  biases its slope by under 0.3%.
- **Flip-flop state lost at time zero.** A bench clock that starts low opens the
  flip-flop's slave, which then shows the master's arbitrary operating point
  instead of the .ic state. Benches that set B now start with the clock high.
- **'Timestep too small' on the supply ramp (cause in the simulator and the kit's
  MOS model, retry kept).** The smallest deck that shows the stop is the `dc` deck at
  slow (ss, wcs, 1.08 V, 0 C), vin -0.5, trim code 2, cut to 10 clocks (11 s a run),
  run with step limits of T/40 to T/59. Nine of those 20 runs stop, every one at 0.65
  to 0.73 us, on the 1 us supply ramp with VDDA at 0.71 to 0.76 V, with the step at
  2.4e-21 s and "trouble with node vdda". At the stop a regenerative stage resolves
  at low supply: the SR latch leaves its power-up state on the first cut's core, and
  the StrongARM decides 12 ns after a rising edge on the drawn core (5 of 20 runs
  stop there, at 0.71 to 0.79 us). The evidence points at the simulator and the
  kit's MOS model, not at the circuit:
  - Newton fails for every step down to 2e-21 s, where the capacitor on every node
    dominates, and the same state passes with a step limit of T/51.
  - Integration method (Gear 2, trapezoidal, backward Euler), reltol 1e-4, abstol
    1e-10, vntol 1e-5, itl4 40 and gmin 1e-10 leave 4 to 7 of 20 runs stopping.
  - Ideal resistors in place of every rsil leave 7 of 20, and a clock held low 5 of
    20, so neither the resistor model nor the switching is needed.
  - Feeding one block from a fixed 1.08 V while the rest ramps moves the stops:
    the first cut's core on the fixed supply gave 0 of 20 and its SR latch alone 0
    of 20, but the drawn core on the fixed supply still gave 3 of 20, at the next
    regenerative event.
  - The core alone on the same ramp, with its inputs from bench sources, never
    stopped in 20 runs.

  The bench runner therefore keeps its retry: a deck that stops this way runs again
  with a step limit of T/51, then T/53, and each retry is written in the bench log.
- **Fast path off after the OTA redesign.** The faster integrators of the new OTA
  (lags of 0.115 T and 0.200 T at tt, code 4, in the 40 kHz mode, against 0.16 T
  and 0.27 T before) and the new C2 bank moved the calculator's coefficients. `make
  pulses` on the extracted core at tt gives a2 2.378 and a3 1.491 in the 40 kHz mode
  (2.482 and 1.684 before) and a2 2.123 and a3 1.303 in the 10 kHz mode (2.147 and
  1.328). Rfast is 54.76 kOhm and 245.33 kOhm, drawn as segments of 941.7 um and
  903.3 um (each mode's Rint2 length scaled by Rfast / Rint2), and Cff is 1.119 pF
  and 0.977 pF. The core grew from 913 to 952 um in width and holds 304 Cff units.
  `signoff run signoff/core.toml -j 2` on the redrawn core ends SIGNOFF PASS (DRC
  and LVS clean, quantizer row 4.27 ns at worst against 5 ns, 0.162 mm2).
- **Operating point of the 40 kHz copies not found.** In that run the first
  operating point of `benches/loop_filter.sp` (both copies closed by bench
  inductors) failed gmin and source stepping in the 40 kHz mode ("singular matrix:
  check node xdac1a.p0c") and its transient fallback ran 14 CPU minutes without an
  end, so it was stopped and the bench started both copies at VCM, as it does after
  any failed point. The 10 kHz point converged. The calculator's time-domain check
  then leaves 0.114 in l[1..12] in the 40 kHz mode against 0.005 in the 10 kHz
  mode. The start point was bounded afterwards (next entries), and the pulses were
  not run again, so the 40 kHz fast path stands on copies started at VCM. The
  impulse row on it reads 3.9% at tt and 5.0% at fast in the 40 kHz mode.
- **Swing after the new fast path.** `signoff sim signoff/ocadel.toml dc` on the
  extracted core reads 0.2459 V (vin -0.5) and 0.2605 V (+0.5) at tt, and 0.2629 V
  and 0.2548 V at fast, 85 C, against the 0.3 V limit and the 0.27 V that keeps 10%
  margin. The same runs read 437 uW at tt, where the power row (500 uW) applies.
- **Impulse start point ran for minutes.** At tt in the 40 kHz mode the first
  operating point of the `loop_filter` deck (`loop_filter_op`, each integrator closed
  by a bench inductor) failed gmin and source stepping, and ngspice then fell back to
  its transient operating point, 10 us of the clocked copies. That ran for over 5
  minutes at tt and over 8 at slow and gives no operating point. The comparators and
  SR latches were free in the point with their clock high, so the solver had to settle
  each regenerative stage, and the default solver spent two thirds of the time in
  factoring (196k fill-ins for 4675 equations). The start point is now the first point
  of a 2 ps transient, where `.ic` holds the flip-flops, comparators and SR latches,
  the transient fallback is deselected (`optran 1 1 1 0 1u 0`), and the deck is solved
  with KLU. The point converges by source stepping in 13 to 21 s at tt, slow and fast
  in both modes, and a point not found ends the run into the runner's start at VCM.
- **'Timestep too small' after clock edges on the extracted core.** At tt, dc at
  vin +0.5 and sine in both modes stopped at every step limit the runner tries, so
  those runs failed. The stops in the body of the run lay about 1 ns after a rising
  clock edge (3.614, 5.860 and 8.790 us at T/50, T/51 and T/53 for dc), at the same
  instant with the default solver and with KLU, with 50 mOhm of ESR at the board
  decoupling and with rshunt 1e12. The charge tolerance floor of 0.1 pC was the
  cause: without it the three dc cases ran through. The floor is removed from the
  dc and sine decks, which costs about 20% of their CPU.
- **Fast path short by 0.7 units at sample 1.** The coefficients from the DAC-side
  pulses left impulse sample 1 at 1.3 instead of 2 (9.5% at tt). The integrators
  settle with a time constant of 0.16 T and 0.24 T in the 40 kHz mode, because the
  OTA crosses over at 14.5 MHz with a feedback factor of about 0.4, so the
  resistive paths arrive late and the Cff step is not complete at the sample. The
  pulses bench now fits a first-order lag to each integrator's own response and
  gives the calculator the DAC pulses delayed by it.

## Model

- **Lag fits that could not tell the input from the DAC.** The first fit of each
  integrator's lag ran only up to the trim segment's second input step. There the
  input and the DAC change together at the edge and are constant on either side,
  so their integrals are nearly the same ramp, and the fit returned path gains of
  -4 and -45 where 1 and 2 were expected. The fit now runs to the end of the
  segment, where the second input step moves the input alone. Its input gains
  then match the RC that the trim search measures within 2 to 4% in the 40 kHz
  mode, and within 10% in the 10 kHz mode, whose segment has only 1.6 periods after
  that step. The model therefore takes RC from the search and only the lags from
  the fits.
- **Fitted lags 0.015 T long.** The lag and the integral were first taken with the
  input held over each 0.01 T step, which leads a sampled continuous wave by half a
  step in each, so a synthetic integrator with a 0.12 T lag fitted 0.135 T. The
  fits now integrate by trapezoids and lag a wave taken as straight between its
  samples, which is exact for it, and the same synthetic case fits within 0.006 T
  (`tests/python/test_parameters.py`).

## Decimator

- **Yosys's own reader dropped the bitstream.** The first RTL added
  `-WIDTH'(1)` for a 0 bit. Icarus and Verilator read it as -1, but Yosys 0.69's own
  Verilog reader read +1, so the synthesized integrator counted up on every clock
  and bs was left unconnected. The flow bench found it, because it stops on an
  input that the routed netlist leaves unconnected. The RTL now names its +1 and -1
  as typed constants, which every reader takes alike, and
  `tests/python/test_flow.py` synthesizes the RTL with both readers and checks that
  bs is used. The flow elaborates with slang, because Yosys's own reader also
  declares dout signed in the netlist, which OpenROAD's Verilog reader rejects.

## Simulation cost

The closed-loop benches spend their CPU in the transient's Newton iterations. In a
30-clock `dc` run at tt with the extracted core, device loading takes 75% of the
analysis time and matrix factoring 18%, at 84 time points a clock and 3.7
iterations a point. The step limit of T/50 sets most of the points, but a limit of
T/25 halves the points and doubles the iterations at each, so it saves nothing (and
that run stopped at 2.15 us). The runs below were made with `signoff sim
signoff/ocadel.toml BENCH --corner C` on the extracted core, or with the same deck
cut to fewer clocks where stated, and their CPU time is the run folder's wall time
with one ngspice a core.

| Change | Evidence | CPU |
|---|---|---|
| KLU in `dc`, `sine` and `loop_filter` | 30 clocks of `dc` at tt: the same bits, states within 0.06 uV of the default solver | 11% less in `dc`, 85% less in the two-copy start point |
| no charge tolerance floor in `dc` and `sine` | the stops after clock edges are gone (see Loop and benches) | about 20% more |
| `sine` ends with the last output of its tone period (384 clocks, was 416) | see below | 8% less |
| start point of `loop_filter` with the latches held, no transient fallback | converges at tt, slow and fast in both modes | 13 to 21 s, was 70 s to over 8 minutes |

Two option changes were measured on the 30-clock `dc` run and not taken, because
they were not compared with a tight-tolerance reference: trtol 14 (8% less) and
abstol 1e-10 (3% less).

The sine run compares the eight decimator outputs of one tone period. The first of
them is the first output whose whole sinc3 kernel lies after the 64 settling clocks,
output 4 (clocks 66 to 159), where the run of 416 clocks started at output 5. Both
windows hold the same tone phases. On the sine run at tt in the 40 kHz mode (416
clocks, extracted core) both give 0.00540 FS with a fitted delay of 1.516 clocks. On
the ideal loop with DC offsets of -2 to +2 mFS both windows agree within 0.0002 FS,
against a spread of 0.0008 FS over those offsets.

Runs at tt on the extracted core, before and after these changes:

| Run | Before, CPU minutes | After, CPU minutes | Figures after |
|---|---|---|---|
| dc, vin -0.5 | 7.7 | 7.3 | 0.00781 FS, 0.2565 V, 41 clocks, 438.15 uW |
| dc, vin +0.5 | 14.6, failed after three stops | 7.3 | 0.00781 FS, 0.2725 V, 47 clocks, 438.01 uW |
| sine, 40 kHz mode | failed after three stops, run with KLU and the floor | 10.0 at 416 clocks | 0.00540 FS |
| sine, 10 kHz mode | failed after three stops, run with KLU and the floor | 9.6 | 0.00111 FS |
| impulse, both modes | 13.8, the 40 kHz start point ended by hand after 5 minutes | 4.0 | 3.865%, 3.625% |

Before the changes the `dc` run at vin -0.5 gave 0.00781 FS, 0.2694 V, 45 clocks and
438.33 uW, with KLU the same to the last digit. Without the charge tolerance floor
the swing and start clocks move with the bit pattern, by less than the spread between
the two inputs (0.2565 and 0.2725 V, 41 and 47 clocks). The impulse figures at tt
were 3.865% (start point found, default solver) and 3.633% (start at VCM) before, and
are 3.865% and 3.625% now. The impulse bench at fast takes 4.0 minutes for both modes
(4.954%, 4.216%) and at slow 3.0 minutes.

At slow the two `dc` runs took 13.9 minutes together (7.1 the longer) without a stop,
with 0.01562 and 0.00781 FS, 0.2702 and 0.2519 V, 49 and 43 clocks and 351 uW at vin
-0.5 and +0.5. From these runs a whole sign-off run should spend about 43 CPU minutes
in `dc` (fast not run, taken as tt), 19 in `sine` (the 40 kHz run scaled from 416 to
384 clocks), 11 in `impulse` and about 20 in the other benches at their last
measured cost (trim 6.2, stability 5.6, psrr 4, quantizer 3.5, noise 1.0), about 93
minutes before `restart`, which was not run here. The longest run is the 40 kHz sine
run, about 9.3 minutes.

### The 10 kHz mode's baseline ramp

In the `impulse` bench at slow (ss, 1.08 V, 0 C, wcs passives) the 10 kHz mode's
baseline moved away from the ideal loop's by about 0.06 units a clock, so the run
stopped on the drift check (0.58 units after 11 clocks, CI run of 8b0f1b1, and 0.65
at the slow_hot crossing). The real-number model found the cause. Run on the
parameters that the `model` bench measured at slow, it drifted 0.52 units with the
measured edges and 0.04 with an ideal step on the slow path alone (other ideal
parameters left it at 0.50 to 0.56). The slow DAC's current reaches the first
summing node through the distributed 128 kOhm leg of the 10 kHz mode, so it
delivers its charge 0.054 to 0.059 T later than an ideal edge (the area above the
measured edge, from the trim search's segment). The first half period's charge then
leaves x1 that much above the ideal loop's x1 for the whole run, and x2 ramps with
it. The open loop has nothing that pulls x1 back, where the closed loop does.

The bench now measures that delay on the slow path's edge in its own search segment
and starts both copies with x1 lowered by it (`parameters.charge_delay`). The
doublet samples do not change, because they are a difference of the two copies. At
slow in the 10 kHz mode the run then passes at 1.11% (`signoff sim ... impulse
--corner slow --at mode=0`, same samples 1.90 to 9.07 as before).

The 10 kHz mode's samples also rise about 0.94 a clock at tt (1.91 to 8.41 against
2 to 9). The model gives 0.93 a clock there too (5.60% against the transistors'
6.53%, agreement 1.26%) from the two integrators' RC at the searched code, 2.8 and 3.2%
above nominal (code 4, `model` bench at tt). The trim search keeps the worse
integrator within 4.8%, and both sit on the same side, so the loop's gain falls by
the sum.

### The restart deck's balance at ss_bcs_cold

The `restart` deck drove each integrator at the input level that balances its
static DAC, computed from the resistor lengths. At the ss_bcs_cold crossing (ss,
bcs passives, 1.08 V, 0 C) that level left about 0.15% of imbalance at the second
integrator, whose rest run then drifted 44 mV in its 2.5 us, and the railed starts
ended 12 mV from it against the 10 mV of the row (`make crossings`). The deck now
measures the level at the corner before the three runs. Two 600 ns runs from
common mode, the second with both inputs 1 mV higher, give each output's drift and
its slope against the input, and each input moves to the level that nulls the
drift. At ss_bcs_cold the rest runs drifted 13.2 and 11.8 mV/us before, the levels
moved by 2.3 and 1.9 mV, and the row is met with 0.10 us
(`scripts/crossings.py run --bench restart --corner ss_bcs_cold`). At tt the levels
moved by 0.6 and 0.5 mV and the figure stayed at 0.10 and 0.11 us.


### The core's sign-off beside the modulator's

To shorten CI, the Makefile once ran `signoff/core.toml` in the background while
`signoff/ocadel.toml` ran. The modulator's run already keeps eight runs on the
eight cores, so the core's six quantizer runs, DRC and LVS only slowed its first
runs (impulse at most 6.1 minutes a run in the CI run of 7ba8b97, against 3.8 in
that of 635b495). The Makefile runs the core's sign-off first again.

### dc and sine past signoff's time-out

On this machine a dc or sine run took up to 25 minutes in a CI run of its own
(7ba8b97), and in the CI run of ac0f9f0, which shared the machine with the
comparator offset runs of `make mismatch`, five of them passed signoff's default
30 minutes and the run ended SIGNOFF ERROR. The dc and sine benches now have
60 minutes. The runs themselves were not made cheaper (`signoff/pending`,
cpu_budget).

### The plain decks

The quantizer, stability, restart, psrr and noise decks were made cheaper without
dropping a run, a setting or a window. Each deck was run before (the decks of 301ce39)
and after at every locked corner, the two runs of a pair back to back, with `taskset
-c 5,6,7 signoff sim signoff/ocadel.toml BENCH --corner C` and, for the quantizer,
also `signoff/core.toml`. CPU is the run folder's wall time with one ngspice a core,
on this machine while other jobs used the remaining cores, so expect some seconds of
spread between repeats.

| Bench | Runs in a sign-off | Before, s a run | After, s a run | Before, min | After, min |
|---|---|---|---|---|---|
| quantizer, core's configuration | 6 | 82.5 | 28.0 | 8.2 | 2.8 |
| quantizer, models configuration | 6 | 33.7 | 14.7 | 3.4 | 1.5 |
| stability | 6 | 58.8 | 45.3 | 5.9 | 4.5 |
| restart | 6 | 28.2 | 20.4 | 2.8 | 2.0 |
| psrr | 60 | 3.2 | 1.4 | 3.2 | 1.4 |
| noise | 6 | 3.1 | 1.5 | 0.3 | 0.1 |
| all | | | | 23.9 | 12.4 |

The startup and decoder decks cost about 2 s a run and were left as they are.

#### Quantizer

The 0.1 ns step limit over the whole 9.5 clocks gave at least 9280 time points. The
limit is now 1 ns, and two pulse sources put a corner every 0.1 ns into the 10 ns
around rising edges 3 and 7, where the latch resolves the 1 mV inputs, so about 2700
points remain. A 1 ns limit everywhere resolved 0.12 ns early at slow, 0 C. The
resolve time at slow, 0 C on the extracted core was 4.270 ns before, 4.187 ns with
1 ns everywhere and 4.306 ns with a 0.025 ns limit everywhere, and is 4.300 ns with
the windows, so the new deck is nearer the fine reference than the old one (at tt,
0 C: 2.170 ns before, 2.233 ns fine, 2.228 ns now). Every other figure moves by less
than 7%. A 3 ns limit outside the windows took no further CPU off. The fine reference and
the trial limits were run on copies of the run folder's `run.sp` with only the step
limit or the windows changed.

Figures of the core's configuration (extracted core), before and after:

| Figure | tt, 0 C | tt, 85 C | slow, 0 C | slow, 85 C | fast, 0 C | fast, 85 C |
|---|---|---|---|---|---|---|
| resolve_ns | 2.170, 2.228 | 1.836, 1.895 | 4.270, 4.300 | 3.099, 3.147 | 1.373, 1.407 | 1.281, 1.308 |
| decision_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| kickback_mv | 1.033, 1.053 | 1.092, 1.162 | 0.542, 0.548 | 0.607, 0.627 | 1.670, 1.727 | 1.629, 1.702 |
| dac_delay_ns | 0.935, 0.935 | 0.926, 0.927 | 1.630, 1.632 | 1.532, 1.532 | 0.619, 0.619 | 0.630, 0.630 |
| dac_skew_ps | 27.3, 27.4 | 22.5, 22.5 | 131.1, 132.0 | 83.6, 83.6 | 18.7, 18.9 | 16.2, 16.1 |
| dac_cm_mv | 33.69, 33.93 | 29.11, 29.10 | 39.78, 40.00 | 30.84, 30.84 | 36.51, 36.69 | 30.35, 30.43 |
| cff_delay_ns | 1.002, 1.002 | 0.993, 0.993 | 1.756, 1.758 | 1.664, 1.664 | 0.643, 0.642 | 0.658, 0.656 |
| cff_step_fc | 442.2, 440.0 | 444.9, 442.5 | 401.1, 401.3 | 442.5, 442.0 | 404.0, 399.1 | 405.5, 400.2 |
| ivdda_ua | 5.941, 5.950 | 6.117, 6.125 | 5.266, 5.265 | 5.309, 5.312 | 6.778, 6.792 | 7.371, 7.384 |

The models configuration simulates the merged netlist (`core_merged.spice`). It gives
the same resolve times within 5 ps and the same idle current within 0.1%, except at
slow, 0 C, where its idle current is 4.38 uA against 5.27 uA from signoff's own
extraction in the core's configuration, before and after this change alike. The
difference has not been traced.

#### Stability

Every ac sweep still starts from a reset circuit and a source-stepped operating
point, because nothing cheaper held at every corner and setting:

- Source stepping from the previous solution stalled for over a minute at fast, 0 C,
  mode 1, code 0 (an ac or an op after an op), and failed in its ac at the first
  setting when the settings were changed with `alter` instead of a reset.
- Newton from the previous solution failed after its 100 iterations (fast, 0 C, mode
  0, code 7). Newton from every node of the exact solution as nodesets took 4
  iterations, but the same guesses failed at another setting of the same corner.
- KLU took 15% off, but at tt, 0 C, mode 0, code 7 source stepping failed and the
  transient fallback stopped on 'timestep too small'.

The deck now runs 20 sweeps and no separate op, where it ran 4 ops and 24 sweeps. Each
sweep keeps its operating point (`keepopinfo`), and the B and common-mode checks run
on every one of them, where they ran on the separate op before. The first
integrator's common-mode drive runs in the same sweep as its differential voltage
pair. Over the three corners and both temperature ends this moves its margins by at
most 0.11 deg (mode 1, code 0, slow, 0 C: 85.99 to 86.09 deg) and its printed gain
by at most 0.11 dB. The same sharing in the second integrator, whose load is the core
at B = 1, moved its margins by up to 0.57 deg at tt and lost its OTA's unity crossing
in one setting, and the common-mode drive beside the current pair moved the
common-mode margins by up to 50 deg (fast, 0 C), so neither is used.

| Corner | ota_pm before, after (deg) | cmfb_pm before, after (deg) |
|---|---|---|
| tt, 0 C | 69.464, 69.461 | 70.974, 70.973 |
| tt, 85 C | 73.723, 73.722 | 71.582, 71.582 |
| slow, 0 C | 70.534, 70.550 | 77.320, 77.319 |
| slow, 85 C | 75.824, 75.825 | 77.992, 77.991 |
| fast, 0 C (worst) | 66.520, 66.520 | 64.026, 64.025 |
| fast, 85 C | 69.978, 69.978 | 64.883, 64.883 |

These are the schematic blocks with the extracted core.

#### Restart

The step limit of the five transients is 20 ns, where it was 5 ns, and the outputs
are still compared on the 5 ns grid of `linearize`. The operating points with the
held outputs now take most of the run. The drifts at rest and the balance levels
agree within 0.01 mV/us and 0.01 mV. The figure (schematic blocks, extracted core)
moved only at tt, by one grid step:

| Corner | settle_us before | settle_us after |
|---|---|---|
| tt, 0 C and 85 C | 0.10, 0.11 | 0.105, 0.115 |
| slow, 0 C and 85 C (worst) | 0.10, 0.12 | 0.10, 0.12 |
| fast, 0 C and 85 C | 0.09, 0.095 | 0.09, 0.095 |

#### psrr and noise

`benches/front_end_nodeset.spice` held hand-typed tt values for the bias, OTA and DAC
nodes. Newton converged from them at tt and fast, but at slow every operating point
of both decks fell back to source stepping (60 in the 20 psrr runs, 6 in the two
noise runs). The file is now written by `scripts/front_end_nodeset.py`, which
`make nodeset` runs as the design bench `nodeset` (`benches/design.toml`). It solves
the psrr deck's operating point at tt without mismatch by source stepping, checks its
common mode, and writes every node (310) as a nodeset. From these Newton converges at
tt, slow and fast, in every psrr sample and at both temperature ends of the noise
deck, with no source stepping and no transient fallback. Guesses of the bias, OTA and
DAC nodes alone with the deck's 0.6 V guesses still fell back at slow, so the file
keeps every node. The noise deck in the 10 kHz mode, as the model bench runs it,
still needs source stepping (`signoff sim signoff/ocadel.toml model
--corner tt`: 80.77 and 80.37 dB).

Both decks also dropped their separate op. The psrr deck checks the operating point
that each of its two ac sweeps keeps, and the noise deck the one that its noise
analysis keeps. The circuit is still reset before the second analysis, because
source stepping from the previous solution fails at slow.

| Corner | psrr_db, worst of 20, before and after | inoise_uvrms at 0 C and 85 C, before and after |
|---|---|---|
| tt | 58.853, 58.853 | 10.373 and 13.310, the same |
| slow (worst) | 54.579, 54.579 | 11.230 and 14.295, the same |
| fast | 61.326, 61.326 | 9.596 and 12.349, the same |

No psrr sample moved by more than 0.003 dB (schematic, 20 mismatch samples at each
corner).

#### The common-mode check

The 10 mV check of both outputs against VCM is `benches/common_mode.ctl`, an ngspice
script that the noise, psrr and stability decks `source`. ngspice finds it through
the sourcepath that signoff sets to the project's root, both for the plain decks and
for the noise deck that the model bench runs. A missing script stops ngspice with an
error, which voids the run. Its first line must be `*ng_script`, because ngspice
otherwise reads a sourced file as a new circuit and makes it the current one. With
the OTAs' VCM input moved 30 mV above the checked VCM in a copy of the decks, every
row failed as before: psrr printed 0 dB in all 20 samples at tt, noise 1000 uVrms and
stability 0 deg.

#### Failures met

- The first noise deck read its total noise after it had switched to the operating
  point's plot, so ngspice stopped on `&total: no such variable` and signoff voided
  the run. The deck now switches back to the noise plot before it uses the total.
- Stability with KLU and with shared sweeps in the second integrator, as above.

### Operating points of the stability deck

The stability deck's 20 sweeps each found their operating point by source stepping
from a reset circuit, which took about 0.9 s of CPU a point, and each reset read the
deck again for another 1.2 s. `scripts/integrator_nodeset.py` now solves the deck at
tt without mismatch for each mode at codes 0 and 7 by source stepping, checks B and
both output common modes, and writes every node's voltage to
`benches/stability_nodeset.spice`. Where the four settings differ by over 1 mV, a
node's guess is a choice on the deck's `mode` and `code` parameters. `make nodeset`
runs it as the design bench `stability_nodeset`, and the script fails unless Newton
converges from the written guesses at all four settings. Two kinds of node are left
out. The inner nodes of the extracted core's devices are renumbered by signoff, so
their names are not stable. The joints between rsil segments get no diagonal entry
from the r3_cmc model, so in a deck run with KLU (restart) ngspice stops with 'out
of memory' on a nodeset there. Newton needs no guess on them. The file is one `.nodeset` card, because
ngspice skips a missing node but stops on a card that names no node that it knows,
which can happen after a change to the core's layout.

The deck now tries Newton from these guesses before source stepping, which remains
the fallback. Each ac finds its point afresh from the guesses, so the deck is reset
only when the mode or code changes (three resets, where it had 20) and clears the
previous drive with `alter`. Two 1 MOhm pulls now also hold the core's SR latch at
Q = 1. Source stepping had left it on its metastable point at tt, drawing 83 uA
more (562.8 against 479.5 uA at tt, 0 C, mode 1, code 0), and Newton from guesses of
that point stayed there at slow, 0 C, where source stepping had left it held. The
crossings of each sweep are now found on whole vectors instead of in a loop over the
181 points, and every printed margin, crossing, gain and unity frequency is the same
to the last digit.

At tt, slow and fast and both temperature ends, every one of the 20 points of each
run converged by Newton with no source stepping and no transient fallback, and
every point held B at 1 and both output common modes within 10 mV of VCM. In a
copy without guesses and without the SR latch pulls, every point fell back to source
stepping, also with no reset between the sweeps of a setting, and the margins agreed
with the deck of 4c115bf within 0.0001 deg (tt, slow and fast at 0 C).

The figures below come from `taskset -c 5,6,7 signoff sim signoff/ocadel.toml
stability --corner C`, schematic blocks with the extracted core, before (4c115bf)
and after (42ca0a0). CPU is that of copies of the run folders, each run on one core
of 5 to 7 under `/usr/bin/time`.

| Corner | ota_pm before, after (deg) | cmfb_pm before, after (deg) | CPU before, after (s) |
|---|---|---|---|
| tt, 0 C | 69.4614, 69.4622 | 70.9734, 70.9727 | 44.1, 9.4 |
| tt, 85 C | 73.7220, 73.7220 | 71.5818, 71.5818 | 38.9, 9.9 |
| slow, 0 C | 70.5500, 70.5506 | 77.3202, 77.3204 | 42.7, 10.7 |
| slow, 85 C | 75.8252, 75.8252 | 77.9916, 77.9916 | 39.3, 9.9 |
| fast, 0 C (worst of both rows) | 66.5195, 66.5212 | 64.0254, 64.0236 | 45.0, 9.7 |
| fast, 85 C | 69.9781, 69.9798 | 64.8826, 64.8807 | 37.7, 10.9 |

The six runs of a sign-off take 1.0 CPU minutes, where they took 4.1. The guesses
with three resets alone gave 17.2 s a run, and the vector search took the rest. No
margin moved by more than 0.002 deg, against 0.65 deg, a tenth of the ota_pm row's
margin at fast, 0 C.

At four of the five crossing corners (`scripts/crossings.py run --bench stability`)
Newton converged at every point too, within 0.01 deg of `doc/crossings.md`. At
ss_bcs_cold it failed at all 20, and source stepping, which then starts from the
guesses, needed ngspice's transient fallback at mode 1, code 7 (the first
integrator's voltage drive, B at 0.999997 of VDDA). That run gave 61.29 and
66.59 deg, against 61.21 and 66.59 in `doc/crossings.md` and 62.64 and 66.63 from
the deck of 4c115bf at that corner. The point there depends on the path that finds
it (508 or 520 uA from VDDA in mode 1, code 0) and has not been traced.

### Operating points of the restart deck

The restart deck's first operating point failed Newton and both gmin steppings and
took source stepping (about 1400 iterations), and the other four took dynamic gmin
stepping. The same script now writes `benches/restart_nodeset.spice` from the deck
at tt for the outputs held at common mode, at 0 V and at VDDA, with a choice on the
`start` parameter, and leaves out the held outputs and flip-flop nodes of the `.ic`
lines (`make nodeset`, design bench `restart_nodeset`). The deck runs with KLU, which
is where a nodeset on a joint between rsil segments stopped ngspice. Newton converges
from the guesses at all five points at tt, slow and fast, except two points at
fast, 85 C, where dynamic gmin stepping takes over and converges. Every settle time
of every run is the same as before, and the drifts at rest agree within
0.0005 mV/us.

| Corner | settle_us before, after | CPU before, after (s) |
|---|---|---|
| tt, 0 C and 85 C | 0.105, 0.105 and 0.115, 0.115 | 21.0, 11.8 and 18.4, 12.5 |
| slow, 0 C and 85 C (worst) | 0.10, 0.10 and 0.12, 0.12 | 20.9, 12.4 and 17.1, 11.1 |
| fast, 0 C and 85 C | 0.09, 0.09 and 0.095, 0.095 | 20.1, 13.2 and 17.7, 14.4 |

The figures come from `taskset -c 5,6,7 signoff sim signoff/ocadel.toml restart
--corner C` (schematic blocks, extracted core) before (4c115bf) and after (a730f55,
the deck that 3362cbf restored), and the CPU from copies of the run folders as above. The six runs of a sign-off take
1.3 CPU minutes, where they took 1.9. The deck of a730f55 was also run at the five
crossing corners, with the crossing's header in front of it. Newton converged at
every point of slow_hot, fast_cold, fast_hot_low and ff_wcs_hot, and every settle
time matched the deck of 4c115bf at the same corner (0.14, 0.085, 0.085 and
0.085 us). `doc/crossings.md` still holds the figures of c2c32e3, from before the
20 ns step limit. At ss_bcs_cold Newton failed at all five points and dynamic gmin stepping
found each of them, as it does without guesses, and the figure stayed at 0.115 us.

#### The balance levels

The trial of the guesses found a fault in the deck's balance, which is open. The
levels are `.csparam` vectors, and a reset evaluates them again from the
parameters. After the second, nudged pass `level1` and `level2` therefore hold the
nudged inputs, and the correction lands 1 mV past the level that nulls the drift.
The rest runs of the deck of 4c115bf drift by 8.1 and 11.0 mV/us at tt, 0 C, more
than the 3.5 and 5.7 mV/us before the correction, and by 5.0 to 14.4 mV/us over the
locked corners (rest run between 300 and 600 ns, copies of the run folders). The
level moves quoted under "The restart deck's balance at ss_bcs_cold" include that
1 mV.

A version that set the inputs of the three runs from common mode with `alter`,
without a reset, nulled the drift to within 0.01 mV/us at every locked corner and
took about 3 s more off a run. Its figure moved only at slow, 0 C (0.105 against
0.10 us). At ss_bcs_cold it failed the row (settle_us 1000) with or without the
guesses. With them the run from the low rail stopped on 'timestep too small' and the
other railed run ended 76 and 82 mV from rest, and without them one point took the
transient fallback. It was not committed.

### The closed-loop runs

A `dc` run of 40 clocks at tt (vin +0.5, code 4, the deck of a `signoff sim` run cut
to 40 clocks, ngspice's `rusage`) accepts 104 points a clock and rejects 549 in all,
at 3.3 Newton iterations a point. Loading the devices takes 87% of the run and
factoring 7%. In a `perf` profile the PSP model's evaluation takes 54% of the samples
and its `pow`, `log` and `exp` calls most of a further 10%, while the rsil model
takes 1.5%. Of the 104 points, 26 fall in the 2.4 ns after the rising clock edge and
35 after the falling edge, where the comparator, the latch, the flip-flop and the
DACs switch, and the rest sit at the T/50 step limit.

#### Step control on 40 clocks

Each trial below changes one deck option and is compared with the same deck at
reltol 1e-4 and T/100. All kept the reference's 40 bits unless stated. On this
design a larger step limit raises the iterations a point only a little (3.33 at
T/50, 3.54 at T/25), unlike the 30-clock measurement at the top of this section.

| Trial | Iterations | Largest x2 error before the first differing bit |
|---|---|---|
| T/50 (the deck) | 15723 | 0.13 mV |
| trtol 14 | -10% | 0.82 mV |
| T/25 | -13% | 0.85 mV |
| T/20, trtol 14 | -26% | 0.82 mV |
| T/20, trtol 14, reltol 2e-3 | -38% | 0.62 mV, bits equal to clock 14 |
| 1 ns clock edges, T/50 | +22% | 2.0 mV |
| 0.05 ns clock edges, T/50 | +4% | 0.35 mV |
| T/10, trtol 14 | stopped at 0.46 us | |

#### Stops on the supply ramp

The looser settings stop on the supply ramp. On a 12-clock `dc` deck at slow (vin
-0.5, code 2), 20 runs with step limits from T/40 to T/59 stopped once at the deck's
tolerances, 3 times with 1 TOhm shunts on every node, and 7 times with reltol 2e-3
and trtol 14. With those tolerances and limits from T/16 to T/35, 11 of 20 stopped.
Every stop lies between 0.49 and 0.78 us with "trouble with node vdda", and with KLU
ngspice first reports a singular matrix. The nets at the stop show why: the SR latch
and the flip-flop's master sit near mid-level while VDDA is low, and resolve as it
passes about 0.75 V.

The runner therefore makes two runs (`closed_loop`, `python/ocadel/harness.py`). The
first runs the ramp at the deck's tolerances and T/50, up to a quarter period after
rising edge 14 (edge 4 in the 10 kHz mode). It writes every net, and the second run
holds the modulator's nets at those values by `.ic` and goes on from there, with the
sources at their final levels, the clock shifted and the tone's phase carried on.
KLU refuses an `.ic` on a net between series rsil segments, which has no diagonal
entry, so the second run adds 1 TOhm shunts (`rshunt`). A stop in the first run
reruns only the ramp.

On 40 clocks at tt the two runs keep the reference's bits, and x2 at the joint moves
by under 0.01 mV. A whole 320-clock run with T/50 in both runs gives the same figures
as one run within the spread of the step limits (below).

#### Tolerances after the ramp

The second run alone, 25.75 clocks from the joint at tt, against the same run at
reltol 1e-4 and T/100 (921 iterations a clock), with each clock's largest excursion of
x2 compared:

| Second run | Iterations a clock | x2 excursion error, mean and largest |
|---|---|---|
| T/50 | 422 | -0.27, 1.7 mV |
| T/25 | 378 | -0.71, 4.5 mV |
| T/16 | 363 | -1.36, 10.3 mV |
| 30 fC charge floor, trtol 10, T/25 | 297 | -0.76, 4.5 mV |
| reltol 2e-3, trtol 14, T/20 | 256 | -1.07, 4.4 mV |

Two looser settings were run whole and dropped:

- reltol 2e-3, trtol 14 and T/20 took 37% off a `dc` run at tt. Its bits left the
  reference's after 60 clocks, where those of T/50 left after 151, and the run read
  0.00000 FS and 0.2531 V against the reference's 0.00781 FS and 0.2431 V.
- A 30 fC charge floor with trtol 10 and T/25 kept the reference's figures at tt
  (0.00781 FS, 0.2427 V, 48 clocks) and its bits to clock 174. At slow both `dc`
  runs stopped about 2 ns after a rising clock edge, where the comparator resolves
  a small input, at every retry, and the bench failed. From the joint at slow, 10
  runs of 1.5 us with different step limits stopped 7 times with these settings,
  once with trtol 10 and T/25, and never at the deck's tolerances with T/25, T/16 or
  T/45 to T/54.

The second run takes T/25 at the deck's tolerances, with retries at T/26, then T/50
and T/51. A stop after the ramp also happened in one run, not two, with a single run
at T/50 (slow, vin +0.5, 8.8 us into the CI run of edc1e5e).

#### The bit pattern at a DC input

At a DC input the bitstream settles into a pattern that the time grid can change.
The swing is the largest excursion in 256 clocks of it, so it moves with the pattern
by a few millivolts. The `dc` runs below were all made on the same circuits (dc_mean,
dc_swing, convert, power):

| Run | tt, vin -0.5 | fast, vin +0.5 |
|---|---|---|
| one run at reltol 1e-4, T/100 | 0.00781, 0.2431, 48, 437.61 | 0.00781, 0.2571, 47, 596.94 |
| one run at T/50 (CI run of 4552918) | 0.00781, 0.2431, 48, 437.13 | 0.00781, 0.2519, 47, 596.30 |
| one run at T/51 | 0.00781, 0.2431, 48, 437.14 | 0.00781, 0.2525, 47, 596.31 |
| one run at T/53 | 0.00781, 0.2446, 48, 437.15 | 0.00781, 0.2562, 47, 596.33 |
| two runs, T/50 after the ramp | 0.00781, 0.2456, 48, 437.14 | 0.00781, 0.2519, 47, 596.31 |
| two runs, T/20 and trtol 14 after the ramp | 0.00781, 0.2488, 48, 436.56 | |
| two runs, T/25 after the ramp (the bench) | 0.00781, 0.2422, 48, 436.90 | 0.00781, 0.2593, 47, 595.78 |

The tight reference at tt kept 65 ones in its window, as every run here did but the
dropped reltol 2e-3 run (64). At fast, vin +0.5, the single runs at T/50 to T/53
spread from 0.2519 to 0.2562 V, below the reference's 0.2571 V, and the bench reads
0.2593 V, 2.2 mV from the reference. That run is now the row's worst, 2.9 mV above the
0.2564 V of the CI run of 4552918 (fast, vin -0.5), against a margin of 44 mV.

#### Figures before and after

Every row of `signoff/ocadel.toml` was run whole on 9f2e890 with these closed-loop
runs and the plain decks above (`signoff run signoff/ocadel.toml -j 5`, SIGNOFF PASS,
schematic blocks with the extracted core) and compared with the clean-clone CI run of
4552918. The trim search now solves with KLU. Its ratios agree to the fifth digit and
every trim figure is unchanged. The two copies of the impulse and agreement benches
run at T/25. The figures that moved:

| Row | Where | 4552918 | 9f2e890 |
|---|---|---|---|
| impulse | tt, 40 kHz mode | 2.137% | 2.105% |
| impulse | slow, 10 and 40 kHz modes | 1.111%, 3.323% | 1.120%, 3.350% |
| impulse | fast, 10 and 40 kHz modes (worst) | 7.025%, 1.824% | 7.027%, 1.852% |
| dc_swing | tt, vin -0.5 and +0.5 | 0.2431, 0.2506 V | 0.2422, 0.2525 V |
| dc_swing | slow, vin -0.5 and +0.5 | 0.2535, 0.2337 V | 0.2573, 0.2340 V |
| dc_swing | fast, vin -0.5 and +0.5 (worst) | 0.2564, 0.2519 V | 0.2537, 0.2593 V |
| convert | slow, vin +0.5 | 44 clocks | 43 clocks |
| power | tt | 437.13 uW | 436.90 uW |
| agreement | tt, 40 kHz mode | 1.255% | 1.294% |
| agreement | fast, 40 kHz mode (worst) | 2.038% | 2.058% |
| sndr_10k | slow | 80.849 dB | 80.478 dB |
| sndr_40k | slow | 81.490 dB | 81.523 dB |

dc_mean, the convert row's worst (50 clocks), convert_tt (0.00135 and 0.00519 FS),
trim, noise and the other model figures are unchanged. The model's SNDR at slow moved
because its parameters come from the search's segment, whose KLU waveforms differ in
the last digits. The quantizer, stability, restart and psrr figures are in the
subsections above.
