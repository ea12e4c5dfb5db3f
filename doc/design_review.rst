Design review
=============

The plan was reviewed before any circuit was drawn, and again with two later
cases. Each row gives the failing case, its severity, the fix taken and the
test or run that covers it. A row whose covering bench is not built yet says
so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Sample 8 of the impulse response moves by 1.8 times the RC residual, and
       10% trim steps leave up to 5.6% at a crossing, which is 10.8%.
     - high
     - Eight geometric codes (steps of 1.096) on the capacitors, thermometer
       decoded, with the code searched on both integrators with every switch in
       place.
     - ``trim`` bench (row ``trim``, 4.8%) at every corner and both temperature
       ends; ``impulse`` row; the search's tests in ``tests/python/test_measure.py``.
   * - 2
     - A transmission gate at mid-rail is nearly off at ss, 1.08 V, 0 C, so a
       series mode switch adds 9 to 12% to its resistor.
     - high
     - DAC legs are selected by the DAC switches at the reference end. The
       input leg switches sit at the summing node, sized for 1% of their leg at
       ss, 1.08 V, 0 C.
     - ``trim``, ``impulse``, ``dc`` and ``psrr`` benches at the slow corner.
   * - 3
     - OTA1 flicker noise alone was 15.5 uVrms with a small input pair.
     - high
     - Rin and Rdac1 of 32 kOhm and an input pair of about 1000 um2 a device.
     - ``noise`` bench at 0 and 85 C at every corner.
   * - 4
     - The DC swing came from a limit cycle at exactly half scale, and grew to
       0.30 V a side 0.4% away from it.
     - high
     - State scales of 0.15 V and 0.075 V, sized over 0.45 to 0.55 FS and RC
       within 6%.
     - ``dc`` bench (row ``dc_swing``), driven through 100 Ohm a side.
   * - 5
     - The open-loop impulse bench had no defined start, and its states left
       their range before the doublet.
     - medium
     - Two copies of the loop filter start from their own operating point and
       are driven by the ideal loop's zero-input bits; the second has two bits
       swapped. A baseline that drifts from the ideal one by more than half a
       unit, apart from its first offset, fails the run.
     - ``impulse`` bench; ``test_doublet_fails_on_drifting_baseline``.
   * - 6
     - The sign-off run would not fit CI's time.
     - high
     - Step limit T/50 in both modes, faults on short benches only, and the
       CPU time of each bench kept in the README.
     - CI run time; README table.
   * - 7
     - A resistor across the integrating capacitor in the ac and .noise benches
       either adds noise or rails the OTA.
     - medium
     - A bench-only inductor of at least 5e11 H across each bank; "DC" is 1 Hz.
     - ``psrr``, ``noise`` and ``stability`` benches.
   * - 8
     - The sine comparison ignored the loop's delay and started inside the
       decimator's fill.
     - medium
     - The delay is fitted before the comparison; 64 clocks settle and 96 fill.
     - ``sine`` bench; ``test_sine_error_of_ideal_loop_needs_the_delay``.
   * - 9
     - The sinc3 output wrapped at positive full scale and its first outputs
       came from a part-filled filter.
     - medium
     - Saturate at +32767 and hold dvalid low for two outputs.
     - Reference arithmetic and ``test_sinc3_known_answers``; the logic is not
       built yet (pending).
   * - 10
     - The start-up row could pass a stuck bias.
     - medium
     - The measure fails when the final current is under half its design value
       or the start-up branch still carries over 1% of it.
     - ``startup`` bench; its planted fault is not built yet (pending).
   * - 11
     - Bias start-up time was budgeted against the wrong row.
     - medium
     - A 1 us target from 90% supply to a settled bias, reported by the
       ``startup`` bench.
     - ``startup`` bench; ``dc`` row ``convert``.
   * - 12
     - The 10 kHz mode's long resistors add their own delay.
     - medium
     - The calculator runs on each mode's own measured pulses, and Cff has a
       leg for each mode.
     - ``make pulses``; ``impulse`` row in both modes.
   * - 13
     - Parallel legs of one 128 kOhm unit keep the long leg's distributed delay
       in the 40 kHz mode (0.4 T), and the delay follows the untrimmed
       resistance.
     - high
     - Every resistive path has its own resistor in each mode, drawn as four
       series rsil segments so that the distributed delay is simulated.
     - ``make pulses`` (measured delay of each path); ``impulse`` row in both
       modes.
   * - 14
     - Finite GBW lengthens the effective RC by about 4% in the 40 kHz mode and
       1% in the 10 kHz mode, so one trim code per corner fits only one mode.
     - medium
     - The search runs once per corner in the 40 kHz mode and every bench uses
       that code in both modes. The 40 kHz resistors are 3% below a quarter of
       the 10 kHz ones.
     - ``trim`` bench prints the residual of both modes at the searched code.
   * - 15
     - The first stage's 12/0.5 um PMOS loads set the noise: 58.6 to 82.4 uVrms
       against 15.
     - high
     - Loads of 1440 um2 at gm/ID 8, biased from a quarter-size replica. The
       common-mode amplifier steers the whole tail and the output sinks.
     - ``noise`` row at both temperature ends (10.4 to 14.3 uVrms, schematic,
       ``signoff sim ... noise`` at tt, slow and fast).
   * - 16
     - Benches that close each OTA as a follower through the bench inductors
       have a railed second solution.
     - high
     - The VCM side of the common-mode amplifier drives the tail and its sense
       side the sinks, so no railed state holds. A ``restart`` row starts both
       integrators with their outputs at one rail and their inputs balancing
       the static DACs. The stability, noise and psrr decks fail when an output
       common mode ends more than 10 mV from VCM.
     - ``restart`` row (0.1 us at tt against 2 us); the common-mode checks in
       ``stability``, ``noise`` and ``psrr``, the last over 20 mismatch samples.
   * - 17
     - The stability bench loaded the OTAs with stale resistor and capacitor
       copies and ideal bias, and took its operating point from the transient
       fallback.
     - high
     - The bench holds the bias block, ``dac_slow`` and the core with B held by
       its flip-flop, and sweeps both modes at codes 0 and 7. Source stepping
       finds the point, with 1 TOhm node shunts against the idle legs' singular
       matrix and 1 MOhm pulls that keep the flip-flop off its metastable point.
     - ``ota_pm`` (66.6 deg at worst, fast, 0 C) and ``cmfb_pm`` (64.1 deg) on
       the extracted core, no transient fallback at any corner.
   * - 18
     - The trim codes did not reach the crossings: code 0 left 1.096 of nominal
       at slow, 85 C and code 7 was 5.5% short at fast, 0 C.
     - high
     - The OTA's bias diode grows with the trim code, so its bandwidth follows
       the trimmed capacitors and the unswitched share of the effective
       capacitance fell from 0.52 to about 0.07 pF. The eight codes are placed
       in equal ratio steps on sweeps of every code at the two crossings
       (``scripts/trim_legs.py``), and the Cff banks follow the C2 bank within
       0.34%.
     - ``trim`` row at every corner and both temperature ends (4.70% at worst,
       slow, 85 C, CI run of 8b0f1b1); ``impulse`` at the crossings
       (``make crossings``).
   * - 19
     - The modes' effective RC differed by 1.4% at one code.
     - medium
     - Each mode has its own code, searched in that mode by every trimmed
       bench.
     - ``trim`` row, which takes the worse mode at its own code.
   * - 20
     - dc_swing had 2% margin, 44 mV of it a common-mode kick from the fast
       DAC's unequal edges.
     - medium
     - The fast DAC's switches take both ends of a leg from one pair of gate
       lines, which cut the skew of the reference ends from 142 to 23 ps at tt
       (schematic). The faster OTA shortened the integrators' lags to 0.115 T
       and 0.200 T, which the calculator absorbs.
     - ``dc_swing`` row: 0.256 V at worst (fast, -0.5 FS), 15% margin to
       0.3 V, CI run of 8b0f1b1 with the extracted core.
   * - 21
     - Runs stopped on 'timestep too small' without a known cause.
     - medium
     - The smallest deck that shows it is the dc deck at slow on a supply ramp.
       Tolerances, integration method and the circuit's own parts were ruled out
       one by one (``doc/design_notes.md``), so the runner keeps its retry with
       a finer step limit. The charge tolerance floor that caused stops after
       clock edges on the extracted core was removed.
     - Bench logs, which write every retry.
   * - 22
     - The run did not fit its time, and drawing adds resistors.
     - high
     - The trim search stops after the codes it needs, the closed-loop decks
       are solved with KLU, the two-copy start point holds the latches, the
       sine run ends with its tone period, and each extracted core's parallel
       fingers and MIM units are merged into instances. Rfast is split into
       segments of 1 mm or less, each drawn as one device.
     - CI run of 0d3a74b: 114 CPU minutes, 11.0 at most a run, 27 minutes on
       eight cores; README table.
   * - 23
     - The impulse bench stopped on its drift check at slow in the 10 kHz mode
       (0.58 units against 0.5). The slow DAC's current reaches the summing node
       through the distributed 128 kOhm leg 0.054 to 0.059 T later than an ideal
       edge, which leaves x1 that much high for the whole open-loop run.
     - high
     - Both copies start with x1 lowered by the slow path's charge delay,
       measured on its edge in the bench's own trim segment. The doublet samples
       are a difference and do not move. The real-number model showed the
       cause: with an ideal slow edge alone its drift fell from 0.52 to 0.04.
     - ``impulse`` row at slow, 10 kHz mode: 1.11%
       (``signoff sim ... impulse --corner slow``); ``make crossings``.
   * - 24
     - Yosys's own Verilog reader took ``-WIDTH'(1)`` in the decimator as +1, so
       the synthesized integrator ignored the bitstream, which Icarus and
       Verilator simulated correctly.
     - high
     - The RTL names its +1 and -1 as typed constants. The flow elaborates with
       slang and stops on any input that the routed netlist leaves unconnected.
     - ``tests/python/test_flow.py`` synthesizes the RTL with both readers;
       ``flow`` bench.
   * - 25
     - A circuit slip in Rfast or Cff would not move the model, whose a2 and a3
       come from the calculator on the measured pulse shapes.
     - medium
     - The ``agreement`` row compares the model with the transistors at every
       corner, and a planted fault (the 40 kHz P leg of Rfast drawn at half
       length) must fail it.
     - ``tests/faults/rfast_leg_half_length.patch``: 9.6% at tt in the 40 kHz
       mode against 5 (``signoff sim`` on a patched copy).
   * - 26
     - The plan's own figures break its cost targets. 1.9 CPU seconds a clock over
       about 2,900 clocks is 92 CPU minutes alone and about 156 under CI's load,
       and new rows add closed-loop time if they get runs of their own.
     - medium
     - The closed-loop runs go on from the supply ramp's state at T/25, the trim
       search solves with KLU, the quantizer deck takes fine steps only around its
       two decisions, the stability deck solves 20 operating points where it
       solved 28, psrr and noise converge by Newton from generated nodesets, and
       the Python tests run beside the core's sign-off. New rows go on runs that
       already exist or on short benches.
     - The README's cost table, from the CI runs of 4fae6a7: 78.8 CPU minutes
       in the runs on two cores and 84.3 on eight, 7.9 at most a run.
   * - 27
     - Every 'timestep too small' stop seen lies on the supply ramp, and each one
       reruns a whole deck.
     - medium
     - The stops come where the SR latch and the flip-flop's master resolve from
       mid-level as VDDA passes about 0.75 V, more often at larger steps or looser
       tolerances. The ramp is now a run of its own at T/50, so a stop reruns
       1.4 us at most, and the rest starts from its state. Looser tolerances after
       the ramp stopped where the comparator resolves a small input at slow, so
       the rest runs at the deck's tolerances with retries at T/26, T/50 and T/51.
     - ``dc`` and ``sine`` runs; the retry column of the README's cost table;
       design notes, "The closed-loop runs".
   * - 28
     - The sign-off barely fits a two-core machine: the clean-clone ``.ci/run`` of
       4552918 under ``taskset -c 0,1`` took 118.0 minutes against CI's 120.
     - high
     - As row 26, with nothing that the sign-off signs dropped: every row, corner,
       temperature end, mode, input, mismatch sample and fault is still run, on
       the whole modulator in transistors with the extracted core.
     - CI runs of 4fae6a7 on clean clones: 42.5 minutes under ``taskset -c
       0,1`` and 13.9 on eight cores, both SIGNOFF PASS (README cost section).
   * - 29
     - The datasheet read the ``restart`` row, common-mode recovery with the
       loop open, as recovery from either rail.
     - low
     - It states that row alone, and that the closed loop does not recover
       from a differential overload within 2 us.
     - Documents only.
