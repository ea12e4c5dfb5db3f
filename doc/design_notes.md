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
written to `build/gds/core.gds`. It measures 913 x 171 um (0.156 mm2). The 48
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
fault. The extracted netlist holds the schematic's 48 rsil segments and 220 Cff
units with the two decoupling capacitors, and 345 transistors against the
schematic's 161, because Magic writes each finger of a multi-finger device, each
half of the input pair and tail, and the two dummies as devices of their own.

The `impulse` and `pulses` benches do not run on the extracted core yet. Their
deck probes `xcorea.xdac.xp1.r3` and `xcorea.xdac.xp1.ref` and sets
`xcorea.xff.s1` to `s3` by `.ic`. In the extracted netlist these nets are named
`xdac_xp1_r3`, `xdac_xp1_ref` and `xff_s1` inside the flat core. `signoff`
renames such probes only in plain decks, so ngspice ignores the `.ic` lines with a
warning and stops on the probes (`signoff sim signoff/ocadel.toml impulse
--corner tt --at mode=1`). The nets between the Rfast quarters are labelled in
the layout, so that they keep their names in the extraction.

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

- **Mirror ratios off by 40 to 60%.** The tail drew 57.7 uA instead of 40 and
  the sinks 81.6 instead of 50, because the diode was one 3 um finger and the
  copies used 12 to 15 um fingers, so the narrow-width effect skewed every ratio.
  The output common mode was 39 mV off for the same reason. Every mirror is now
  built from fingers of the diode's width.
- **Differential margin of 52 degrees at int1, code 7.** The second pole sat
  close to the crossover. A larger nulling resistor (2 to 3.2 kOhm) moves the
  left-half-plane zero onto that pole.
- **Operating point needs source stepping.** Newton fails for the whole front
  end because chains of rsil with an open end make the matrix singular. Source
  stepping converges every time and costs only time.

### Input-referred noise: three attempts, row still missed

The noise row (15 uVrms from 1 Hz to 40 kHz) misses at every corner with the
present OTA: 58 to 82 uVrms in the `noise` bench, 76 at fast, 85 C. Nearly all of
it is flicker noise of the first-stage PMOS loads (12/0.5 um, gm/ID 12), whose
gates the CMFB amplifier drives. Everything else adds about 10 uVrms (Rin 7.0,
Rdac1 7.05, the rest of the OTA 6.1). Three attempts were made and recorded.

1. **First cut.** Small fast loads keep the CMFB loop simple and stable
   (margins 68 to 78 degrees) and fail the noise row by a factor of four to five.
2. **Large fixed loads, CMFB into the tail.** Loads of 60/16 um (960 um2, gm/ID
   5.4) brought the noise to 10.2 uVrms at fast, 0 C. The OTA then had a second
   stable state: with the outputs low, the input pair is off, the loads hold the
   first stage at VDDA and the output sinks hold the outputs low against the
   resistor currents. The benches that close the loop with bench inductors
   landed in it at several corners. At tt, 85 C the gm/ID 5 loads also left
   saturation, and the gain fell to 47 dB.
3. **Replica-biased loads with a CMFB share.** Fixed 90/16 um loads biased from
   a replica of the input pair, with a small CMFB-controlled share. A replica on
   the main tail removed the low railed state but made a high one, in which the
   pair and replica are in triode and any share satisfies KCL. A replica stage
   with its own tail and a share of 0 to 10 uA has no railed state by analysis and
   met stability at tt (dm 60.3 degrees, cm 63.2), but the noise and psrr benches
   found no operating point with it, so its noise was never measured. The
   estimate is 6 uVrms of load noise and 12 uVrms in all.

The present OTA stays in the design and the row stays in `signoff/pending` with
its best figure. The next attempt is the third version with operating-point
hints in the noise and psrr benches, or an OTA that solves more easily.

### Other OTA findings

- **Input pair gain.** The NMOS input pair reaches gm/gds of only about 50 even
  at L = 8 um and measures gm/ID 17.4 at 20 uA, not the 24 that the table gave
  for the drawn size. The first stage's gain is then about 43, and the loaded
  integrator gain 54 to 61 dB against the 60 dB target.
- **CMFB sense lag.** The 150 kOhm sense resistors with about 1 pF of rsil
  substrate capacitance at the sense node form a lag near 1.1 MHz. Larger sense
  capacitors (1.5 pF) raised the common-mode margin from 48 to 60 degrees in the
  third attempt.
- **Finger widths.** Mirror copies must use the diode's finger width; a 1.76 um
  finger against a 3 um diode gave a 15% ratio error.

## Trim

- **Codes short of the span at two crossings.** At slow, 85 C (ss, wcs, 1.08 V) the
  smallest code left the first cut at 9.6% (10.0% with the settled search below) and
  at fast, 0 C (ff, bcs, 1.32 V) the largest code at 5.5%, both in the 40 kHz mode
  (`trim` bench). The passives alone span 2.09 in RC between those two corners, and
  the bank, centred on 0.742 to 1.413 of nominal in steps of 1.096, spanned only 1.82
  (40 kHz) to 1.88 (10 kHz) in effective RC. Its steps are compressed in the 40 kHz
  mode because the OTA's finite bandwidth adds an unswitched share to the effective
  capacitance, 0.52 pF on the first integrator and 0.36 pF on the second (0.13 and
  0.08 pF in the 10 kHz mode). `scripts/trim_legs.py` now fits that law at both ends
  of the span and places the eight codes in equal ratio steps of the effective
  capacitance. After the placement the 40 kHz mode measures 5.05% at slow_hot and
  4.97% at fast_cold, and the 10 kHz mode 2.8% and 3.7% (`make crossings`, every
  code measured). The trim row's own search reads 4.90% and 4.97% there. The fit
  predicted 4.96% as the best that one bank can do for both modes with the present
  OTA (4.91% with unequal steps), because the 40 kHz mode's share compresses its
  steps. The row stays in `signoff/pending` until the OTA's bandwidth tracks the
  trimmed capacitors, which makes the share scale with the code, and the placement
  is run again. The Cff bank in the core must follow the second integrator's bank so
  that Cff/C2 stays fixed; until it does, a3 is 1.7% high at code 4 and 5.6% high
  at code 0. On a copy whose Cff bank follows, the impulse bench reads 9.35% at
  slow, 85 C and 6.80% at ff_wcs_hot in the 40 kHz mode, where the committed core
  stops on a baseline that steps by 0.5 units in the first clock.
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
