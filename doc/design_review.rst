Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan, and again after a second reading of the plan. Each row below is a case that held, the fix
the design carries, and the run or test that covers it. Status names the run that last showed it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - y to s1 built as one mirror makes the b1 loop regenerative; with equal poles both phase-1
       loops ring (19.5° and 30° margin).
     - high
     - y to s1 is two mirror stages (reader, then the inverting mirror in ``lq_coef1``/``lq_coef2``);
       the y reader carries a MIM capacitor that makes it the dominant pole.
     - ``stab`` (loop_pm) at every corner; ``step`` (DC gain +1) and ``gain`` prove the signs.
   * - R2
     - A loop margin taken at uniform bias hides the worst state, where a section's copiers sit
       at opposite extremes.
     - high
     - ``stab`` freezes phase 1 at a DC input of +1 µA and of −1 µA.
     - ``stab``, printed once a loop and state.
   * - R3
     - Untrimmed offset too close to the ±112.5 nA bar once the 16-sample scatter is counted.
     - high
     - Every DC-path sink is built from identical J units (an NMOS does not scale with width at
       these sizes; a 2:1 pair of widths gave 5 % of ratio error and −340 nA of output offset in
       the first cut); charge injection cancelled by half-size dummies.
     - ``trim`` over 16 samples.
   * - R4
     - A trim code picked from the nominal LSB misses 15 nA for a +104 nA sample with a 9 nA LSB
       and a low 7-to-8 carry; the held budget was incomplete.
     - high
     - Closed-loop search in one ngspice process a sample (``lq.trim``): read at code 0, pick,
       read, step by one until the residual changes sign, keep the best.
     - ``trim`` (offset_trimmed, offset_held, dac_step_na); ``tests/test_trim.py`` on the
       9 nA, low-carry case.
   * - R5
     - At 3.6 V every clock-generator and shifter gate sees 3.6 V, above the 3.3 V rating.
     - high
     - Gate drivers run from ``lq_drvrail`` (VDDC clamped below 3.3 V); rail-to-rail gates use
       L ≥ 0.6 µm NMOS and 0.5 µm PMOS.
     - Own row ``device_volts`` at fast_hot, enabled and with EN low.
   * - R6
     - The sample instant was written two ways, one of them in the tracking phase.
     - medium
     - One definition: 0.45 T after the CLK falling edge, in the fixture and in ``lq.measure``.
     - ``lq.measure.check_phase`` refuses a record sampled off that phase; tests on swapped edges.
   * - R7
     - Block budgets assumed k = 1 would fit.
     - low
     - k = 0.5 in the first cut.
     - ``idd``.
   * - R8
     - D2's copier as the dominant pole does not serve the b1 loop.
     - medium
     - The y reader, common to both loops, is the dominant pole.
     - ``stab``.
   * - R9
     - Headroom budgeted at slow_cold only; a PMOS cascode into a PMOS diode is tightest at
       fast_hot.
     - high
     - VBPC from a PMOS replica in ``lq_bias`` that tracks V_Tp; memory V_ov about 0.28 V,
       cascodes about 0.1 V.
     - ``gain`` and ``thd`` at fast_hot and slow_cold.
   * - R10
     - CI estimate of 58 to 90 minutes on 8 cores.
     - high
     - Held reads inside the trim process; fixed record lengths; the transient's print step is
       0.5 µs, since ngspice caps its time step at the print step and 50 ns made the run three
       times slower.
     - CI time table in the README.
   * - R11
     - IBIAS alone charges the J-source gate lines too slowly for 50 µs.
     - medium
     - ``lq_bias`` drives its lines from a 4 µA mirror, and decouples VBNC and VBPC with 8.4 pF
       each, since the switch edges' kicks otherwise kept them outside 1 % for over 100 µs
       (doc/notes/bias-line-kick.md).
     - ``startup`` on the macro (pending: the macro deck does not run yet); ``biasstart``, lq_bias
       driving lq_filter with ideal phases (row ``bias_startup``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - EN tied high while VDDD rises leaves lq_ctrl unreset; a READY counter that starts at 48 or
       above asserts READY while bias and filter still settle.
     - high
     - Not built yet. lq_ctrl's requirement (power-on reset combined with EN, a test that powers
       up with EN high and random register states) is written into its pending row.
     - ``lq_ctrl`` in signoff/pending.
   * - S2
     - An EN synchroniser on CLK in front of the bias delays start-up past 50 µs at 25 kHz.
     - high
     - lq_bias and the clock generator take the shifted EN directly; no logic sits in the
       enable path. lq_ctrl, when built, may gate only the clock and READY.
     - ``startup`` from the EN edge at 25 kHz (pending: the macro deck does not run yet).
   * - S3
     - Breaking the b1 and b2 loops one at a time leaves the other closed and reports a margin
       near 82° for a loop that really has 30°.
     - high
     - ``stab`` breaks each section once, between the y node and the reader, with both
       branches closed behind it, and prints the DC loop gain (4.75 and 3.75 expected).
       ``filterstab`` makes the same break in lq_filter alone with ideal phases and bias lines
       and measures DC loop gains of 4.748 to 4.749 (sec1) and 3.749 (sec2) at tt, so
       the break holds both branches; the least margin is 71.1° at tt (sec1 at +1 µA).
     - ``filterstab`` (rows ``filter_loop_pm``, ``filter_loop_gain_sec1``,
       ``filter_loop_gain_sec2``); ``stab`` on the macro (``loop_pm``).
   * - S4
     - EN low at 3.6 V with the clock parked low keeps φ2 on, so a PMOS switch with its gate at
       VSS sits beside a memory node pulled towards VDDA.
     - high
     - Parked state: every phase output of lq_clkgen is high (VDDC), so every switch is off;
       lq_bias parks VBN at VSS and VBNC, VBPC at VDDC; VDDC stays one threshold below VDDA.
       The case held beyond the switches: parked, a PMOS mirror's gate floats towards VDDA while
       its drain sits at VSS. The operating point with EN low at fast_hot gave 3.46 V (CLK low)
       and 3.56 V (CLK high) across the trim DAC's 50 nA mirror gate and 3.31 V across lq_bias's
       VBN mirror. Both mirrors now have a PMOS cascode with its gate on VBPC, which parks at
       VDDC, and lq_bias's enable switch an NMOS cascode on VDDC (doc/notes/parked-gate-stress.md).
     - ``static`` (row ``parked_rating``: 3.1976 V at fast_hot, EN low, CLK low and high);
       ``devices`` for the running macro (pending: the macro deck does not run yet).

Review of the first landing
---------------------------

Read on the committed netlists and the sign-off decks. Rows marked open have a fix planned but
not yet in the cells.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - No transient of ``lq_top`` completes: one hard Newton step, with no limiting in PSP, leaves
       every retry starting from a NaN. With the PWL clock and the real IBIAS source the idd deck
       still stops at 20.08 µs at tt, 80 ns after the first CLK edge.
     - high
     - Fixed in part: wire loads on every internal node; ``lq_clkgen`` rebuilt with every stack
       midpoint held, an inverter-chain delay and an init that ends on a CLK edge; benches start
       from the parked operating point; KLU in place of Sparse 1.3; each 10 ns edge of the CLK
       and EN sources typed as ten 1 ns segments, which removed the stops 0.3 to 3 ns into an
       edge; the shifters cross-coupled. Each stop, its first runaway node and its fix are in
       doc/notes/transient-convergence.md. The start-up bench's supply ramp still stops at
       slow_cold and fast_hot.
     - every macro bench at the three corners; ``make sine300`` (300 cycles, each corner).
   * - R13
     - ``lq_clkgen``'s long-channel delay inverter kicks PH1S to −0.76 V when PH1 falls,
       forward-biasing a drain junction beside the memories.
     - high
     - Fixed for the clock generator: the delay inverter is gone (a chain of short stages into
       MIM); running, no node leaves the rails by more than 0.13 V (slow_cold). Open for IIN:
       parked, with the sensor still driving ±1 µA, the pin has no path and sits on a junction
       below VSS. A hold switch to VDDC was tried and taken out (doc/notes/parked-input.md).
     - ``devices`` (row ``rail_excursion``, slow_cold and fast_hot; pending).
   * - R14
     - Steering pairs and gate switches all change within 3 ns of each other at each edge, with
       about 1 ns of make-before-break overlap at tt.
     - medium
     - Fixed: the K read-back holds each leg closed until its partner has fallen, 1.35 to
       2.07 ns over the corners, and the gate switches open one delay (88 to 125 ns) before
       their drains are steered.
     - ``clock`` (own row ``clock_overlap``, at least 0.5 ns at every corner).
   * - R15
     - The fixture fed IBIAS from an ideal 1 µA source straight into the reference diode.
     - medium
     - Fixed: 1 µA with 100 MΩ of output resistance and 2 pF of pin capacitance, following the
       supply when the start-up bench ramps it.
     - ``benches/fixture.sp``, read at review.
   * - R16
     - The phase edge rate moves the gain: ``lq_filter`` alone gives 0.988, 0.972 and 0.963 µA
       19.75 cycles after a 1 µA step with 10, 3 and 1 ns phase edges, so the block bench with
       ideal edges does not stand for the macro.
     - medium
     - Measured: ``lq_top`` with the real phases gives +0.008 dB at fs/12.5 and −0.003 dB at
       fs/6.25 at tt, −0.017 dB and −0.027 dB at fast_hot (fresh-clone CI run at 97723a2); the
       block bench (ideal phases, 10 ns edges) is compared in the README.
     - ``gain`` (rows ``gain_fo`` and ``gain_2fo``, every corner).
   * - R17
     - The fixture's ``pulse()`` clock stops every run at a CLK edge once time passes about
       0.5 ms (ngspice breakpoint arithmetic), whatever the circuit.
     - high
     - Fixed: CLK is a plain PWL with every edge typed out by ``benches/clock_pwl.py``, each
       10 ns edge in ten 1 ns segments.
     - ``make sine300`` once the macro runs; every macro bench past 1 ms.

Review of the landings up to 5407124
------------------------------------

Read on the committed netlists and benches, with scratch runs of copies of the sign-off decks.
The revision of the plan for these findings (R18 to R25) was reviewed once more, which added R26
to R30.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The macro costs 10 to 14 CPU-s a 50 kHz period against about 1.8 s for ``lq_filter``
       alone. ``lq_clkgen`` (161 MOS, a nine-stage delay, read-back steering, a charge-share
       init) switches about 34 gate outputs at some 20 serial instants an edge, and 144 MOS of
       trim DAC and static shifters are evaluated at every iteration while never switching.
     - high
     - The trim DAC drives its magnitude switches at VDDD levels, so only the sign keeps a
       shifter: 55 MOS with it, against 134. The clock generator is the lean 78-MOS cell (a
       shared delay of four long-channel stages, steering pairs from one line each, init from
       four latches). The first lean cell, with a two-stage delay whose ramps were read by fast
       gates, stopped the slow_cold decks in the delayed-clock burst; the four-stage delay and
       wider U and V drivers run them (doc/notes/lean-clkgen.md). ``make cost`` at tt reads
       5.65 CPU-s a period against 1.22 s for the filter alone, a ratio of 4.6 against 2. Open
       for the ratio: a run of the macro with ideal phases in place of the clock generator still
       took about 5.6 CPU-s a period (scratch, tt), most of it at the CLK edges in the CLK
       shifter's flip.
     - ``make cost`` (README, CI time); the CI time of the fresh-clone run.
   * - R19
     - Untrimmed offset: 8 mismatch samples of ``lq_filter`` alone read −286 to +244 nA
       (σ 163 nA against 25 nA); the DC-path devices are 3 to 35 µm².
     - high
     - Every DC-path device sized from its own current and gain to IOUT with the kit's
       mismatch coefficients (doc/offset-budget.md, 21.0 nA root sum of squares, computed).
       ``make offset-spread``: σ 15.1 nA over 8 samples of ``lq_filter`` alone, against 162.8 nA
       before.
     - ``make offset-spread``; the offset rows on 16 samples of ``lq_top`` (``trim``).
   * - R20
     - Headroom −0.037 V at fast_hot on the S/H memory cascode: VBPC comes from a diode at about
       ten times the memories' current density, so it follows V_T but not mobility.
     - high
     - VBPC (memories, copiers and buffers) and a new VBPM (coefficient mirrors) each come
       from a diode at its own group's current density under a long triode device. A block-level
       check of ``lq_filter`` with phase 1 frozen at ±1 µA gave 0.104 V at slow_cold and 0.112 V
       at fast_hot (scratch deck, phase 2 not checked).
     - ``headroom`` at slow_cold and fast_hot (``devices``).
   * - R21
     - Parked, the sensor's current has no path at IIN, which sits on a junction below VSS; the
       devices bench judged only part of a tone period, running and parked.
     - high
     - A PMOS switch in ``lq_inbuf`` holds IIN at VDDC on the shifted EN; scratch parked runs
       with a ±1 µA tone and ±1 µA DC kept IIN at 3.04 to 3.13 V (fast_hot) and 2.22 to 2.31 V
       (slow_cold), the input gates within 0.78 V. The devices bench records a whole tone period running and parked, and
       ±1 µA DC running and parked (doc/benches/devices.md).
     - ``device_vgs``, ``device_vgd``, ``rail_excursion`` (``devices``).
   * - R22
     - The bias reference's cascode has its gate on VDDC, which can only source, and the init
       crowbar sags VDDC by 0.3 V and every bias line by 1.7 % at fast_hot.
     - medium
     - The reference branch's cascode takes its gate from VBPM, so no bias line is referred to
       VDDC while running. The lean clock generator has no init share and no Schmitt trigger:
       init is held by four latches.
     - ``startup`` at the three corners.
   * - R23
     - The sign of the output is judged nowhere: fits use amplitudes and fs/fo divides by the
       magnitude of the direct term, so an inverting macro passes every row.
     - medium
     - Own row ``dc_gain``: the step's final value over its height, 0.97 to 1.03, at every
       corner.
     - ``step`` (row ``dc_gain``).
   * - R24
     - Each trim read restarted and averaged cycles 21 to 28, where the step response first
       reaches 1 %, so a start-up residue common to every read at 27 °C was trimmed away.
     - medium
     - One transient at the trim condition: the first read after 40 cycles (30 in the plan;
       the ring after init follows each sample's offset, and lq_filter alone still showed windows
       1.9 nA apart at 30 cycles in one sample), checked by two windows 8 cycles apart within 1 nA; the search changes the trim pins inside the running
       transient and reads 3 cycles later, checked by two reads a cycle apart
       (doc/benches/trim.md).
     - ``tests/test_trim_bench.py``: a stand-in whose output still decays at the first read,
       and one whose DAC settles slowly, each fail the sample.
   * - R25
     - Signal-path devices under 50 nA leave the headroom set silently, so a memory that cuts
       off at −1 µA passes.
     - medium
     - Own row ``devices_off``, at most 0, at slow_cold and fast_hot. Switches and dummies on a
       clock phase or on the shifted EN are left out of the count: the one device it found in
       every state at both corners was the parking switch that holds IIN at VDDC while EN is
       low (headroom stage run alone on the macro, slow_cold and fast_hot, schematic).
     - ``devices`` (row ``devices_off``); ``tests/test_devices_bench.py``.
   * - R26
     - With PMOS DC-path devices of 200 µm² and J sinks of 500 µm² the offset budget still misses
       (sec1's D1 copier pair alone 18 nA at IOUT, 32 nA in all against 25 nA).
     - high
     - sec1's D1 copier pair is 2 × 756 µm² a device in unit instances, its sinks
       2 × 1,750 µm²; every size comes from the device table. ``filterstep`` and ``filterstab``
       still meet their rows at the three corners with the grown devices (settling 21 cycles,
       least margin 69.7°).
     - The device table; ``make offset-spread``; the offset rows.
   * - R27
     - Init cleared on the first CLK falling edge after EN can end 2 µs after EN, while VBN is
       still far from its value, so every memory starts 1 to 3.5 µA from its zero-input state.
     - high
     - The lean cell ends init on the second CLK falling edge after EN, 40 µs after EN at
       50 kHz. That alone left VBN 2 mV short (the larger memory sinks load it with about 57 pF)
       and the filter rang out from about 60 nA. VBN now comes from 8 µA into eight J units and
       is within 0.06 mV at 40 µs after EN, and each memory's sink is made of its copier's sink
       units, so init and the running filter share each node's current alike. The kick at IOUT
       is 19.6 nA in a nominal whole-macro run at tt (scratch, schematic) against about 165 nA
       (doc/notes/init-kick.md). The trim bench reads first after 40 cycles (R30).
     - ``clock`` (init_us); ``step`` and ``startup`` at the three corners.
   * - R28
     - One sized delay stage for the 50 ns non-overlap has an edge of about 1.6 times its delay,
       a slow ramp into logic.
     - high
     - The lean cell's delay is four long-channel inverters driving one another on 9 µm MIM
       squares. Only U and V read a ramp, and X4 crosses their window in 8 to 9 ns at slow_cold
       where the two-stage delay's X2 took 22.5 ns (doc/notes/lean-clkgen.md).
     - ``clock`` at the three corners (rows ``clock_nonoverlap``, ``clock_overlap``).
   * - R29
     - An NMOS hold of IIN to VSS puts the whole VDDA across the input diode's gates; the
       earlier hold to VDDC lifted VDDC through a 0.4 µA bleed.
     - high
     - IIN is held at VDDC by a PMOS switch on the shifted EN, and a parked bleed in the drive
       rail, a PMOS gated by the shifted EN, sinks about 1.7 µA at slow_cold while EN is low
       (off while running, since an always-on bleed of that size left the clock bench without an
       operating point at slow_cold).
     - ``device_vgs``, ``device_vgd``, ``rail_excursion`` with EN low over a whole tone period
       and at ±1 µA DC.
   * - R30
     - A read 3 cycles after a code change cannot hold two windows 8 cycles apart; a held read
       15 cycles after a VDDA step still moves; a 25 kHz step record of 15 + 40 cycles has too
       few samples for fs/fo.
     - high
     - Checks as R24 gives them; held reads 40 cycles after VDDA steps to 3.6 V inside the run
       (30 left the step's ring at about 1 nA in 11 of 16 samples of the fresh-clone run at
       3d6d5f6).
       The filter rings out at about 0.87 a cycle from the kick that init leaves and from a
       tone's onset; with the step in cycle 15 fs/fo read 12.56 to 12.60 (fresh-clone run at
       7c3651c). The step lands in cycle 30, the gain records start at cycle 40 (fits from cycle
       40 and 50 agreed within 0.005 dB on a fast_hot run) and the THD records at cycle 50. The
       THD record is one tone period (50 samples) and counts harmonics 2 to 10, which leaves its
       fit 29 degrees of freedom for the residual check.
     - ``tests/test_trim_bench.py`` (read times); the CI time table in the README.
   * - R31
     - Each D1 copier's gate switch closes its own loop and both section loops; the reader's pole
       near the copier's left 44° there.
     - high
     - 18 pF reader MIM (failure note "Phase margin at D1's copier gate").
     - ``stab`` breaks every copier's gate switch (``loop_pm``).
