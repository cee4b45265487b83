Design review
=============

The plan was reviewed by reading it against the specification, with hand calculation and the
PDK's model cards, before any circuit was drawn. Its fixes were read once more. A second reading
of the plan and the specification added R18 to R21. The first cut was then read at a design
review of its netlists and of a decision-bench transient at ss_cold with every extractor, latch
and selector node saved (R22 to R26), and the changed extractor was read once more by a reviewer
who had no part in it (R27 to R30). The closed design with the drawn array was read at a design
review of its netlists and of reruns of the failing seeds with the extractor, latch and tail nodes
saved (R31 to R36), and its mended circuits were read once more by a reviewer who had no part in
them (R37 to R40). Each row gives the failing case, its
severity, the fix, and the bench or run that covers it. Bench names are those of
``signoff/saawta.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The output path's load mirrored the winner, which made its gate the inverting input and,
       with a PMOS second stage, gave the output loop positive DC gain. ``out`` would run to a
       rail in the first compare phase.
     - blocks copy error and phase margin
     - The copy is a separate two-stage Miller follower with its own NMOS pair, fed by an 8:1
       selector from the latched winner bits.
     - ``loop`` prints ``follower_dc_sign`` and fails on a positive sign; ``mismatch`` copy error
   * - R2
     - The sampled drain planned at ss_cold put node ``f`` above the 1.62 V supply, so the
       extractor's followers starved.
     - blocks every row at ss_cold
     - The sampled drain sits one load V_SG below the supply and the headroom conditions include
       the followers and shifter.
     - ``decision`` headroom figures at ss_cold; ``decision_time``; ``function_corners``
   * - R3
     - No fixed reference fits the input range: the lvt PMOS threshold moves by 0.5 V between
       ss_cold and ff_hot, so a fixed ``vref`` cut off either the tails or the input devices.
     - blocks the input range
     - ``vr`` is made inside the macro from a reference slice and a divider, and tracks the
       sampled drain partly.
     - ``decision`` at 0.8 V and 1.2 V with ``vr`` printed at each corner
   * - R4
     - A held output at 1.2 V took the whole tail from a new winner at 0.82 V through the output
       path's slice, for about 50 ns.
     - blocks decision time and the hundred cycles
     - The output path's bottom plate is pulled to vss in each compare phase until a latch sets,
       then follows the selected input.
     - ``decision`` steps 1.2 V to 0.82 V and back; ``sequence`` uses full-range steps
   * - R5
     - Nine long loads put 2.3 pF on ``vc`` and a weak shifter put its pole under the loop's
       crossing, about 12 deg of phase margin.
     - blocks phase margin
     - Loads of little gate area and a shifter current that keeps the ``vc`` pole high.
     - ``loop``, extractor step response at a clear win
   * - R6
     - With the winner-take-all as its first stage the output slewed at 10 V/us and left 44 mV
       of error after a 0.4 V step.
     - blocks copy error
     - The separate follower is sized for about 40 MHz and 40 V/us on 1.15 pF.
     - ``loop``; ``mismatch`` copy error with steps up and down
   * - R7
     - A switched boost bias line of about 2 pF, charged by 10 uA, settled in 125 ns against a
       37.5 ns sample phase.
     - degrades the offset margin
     - The boost bias is static and each boost unit is switched at its drain.
     - ``function`` prints each path's current at the end of sampling
   * - R8
     - At a tie with six neighbours 20 mV lower, the tied channels run at about 0.28 of their
       sampled current, where large strong-inversion loads leave 1.1 mV of residual offset.
     - fails the stretch row
     - Loads in weak or moderate inversion, and a mismatch bench that holds the six other inputs
       20 mV below.
     - ``offset_sigma_ch*`` from ``mismatch``
   * - R9
     - ``.op`` settles every floating top plate at its own drain, so a loop analysis from it
       describes a circuit with no winner.
     - blocks an honest phase margin
     - The follower is analysed in its DC-defined state with the selector closed, and the
       extractor from a transient's step response.
     - ``loop``
   * - R10
     - Registering the live encoding of asynchronous latches could capture a latch that sets at
       the capture edge and report a wrong code as valid.
     - gives a wrong valid code
     - The latches freeze one tick before capture, ``win[7:0]`` is registered, the code is
       encoded from the register and ``valid_q`` needs a one-hot vector.
     - ``logic`` cases with a latch that sets 1 ps before, at and 1 ps after the capture edge
       (``logic_bench``)
   * - R11
     - A planted latch fault that lowers the reference makes decisions faster, so no maximum row
       can catch it.
     - the fault cannot be caught
     - The planted slip narrows the regeneration pair to a tenth, which slows every decision.
     - not built yet (``signoff/pending``)
   * - R12
     - The mismatch and sequence runs were estimated at about 215 CPU minutes, over the CI aim.
     - over the CI time aim
     - PWL switch drives, one timed run of each bench, and time points cut before seeds or
       corners.
     - bench times in the CI log
   * - R13
     - An NMOS shifter does not track the PMOS followers over corners, which moves the sampled
       drain by 0.4 V against the plan.
     - blocks the specification
     - The shifter is a diode-connected lvt PMOS at the followers' length and current density.
     - ``decision`` headroom at ss_cold and ff_hot; ``function_corners``
   * - R14
     - Large loads push the extractor loop's crossing up, or large drain capacitance slows the
       losers' separation to 76 ns.
     - blocks phase margin or decision time
     - Loads of small gate area, a latch that trips on the follower current, and the trade of
       decision time against crossing.
     - ``loop``; ``decision_time``
   * - R15
     - With ``vr`` far from the inputs the attenuation error and the gate step at each compare
       phase grow.
     - degrades offset and decision time
     - ``vr`` stays inside the headroom window and near mid-range where the window allows.
     - ``decision`` headroom and ``vr``; offset rows with ties at 0.8 V at ff_hot and 1.2 V
       elsewhere
   * - R16
     - Eight ties after one auto-zero leave the top plates floating for microseconds, where
       ff_hot switch leakage drifts them far more than in real use.
     - falsifies the offset rows
     - A fresh auto-zero before each tie, with ramps of at most 200 ns.
     - ``mismatch``
   * - R17
     - A top plate held through 1 Tohm settles far from its target, because ngspice's gmin sits
       across every junction.
     - falsifies phase margin
     - The extractor loop is measured from a step response, so no top plate is held.
     - ``loop``
   * - R18
     - Closing the selector loads the winning input, so a rival 20 mV lower can take the tail
       for a few ns and latch too.
     - gives an invalid code
     - The first latch to set blocks the other seven through ``hold = freeze or any``, before the
       selector and the output path move. The latch reset is held until tick 9, because the first
       nanoseconds of the compare phase could set two latches at once (``doc/failures.rst``).
     - ``rivals`` (row ``close_rival``)
   * - R19
     - The offset rows remove each channel's mean, so an offset common to all seeds (a coupling
       difference in the layout) passes while 9 mV between two inputs is not resolved.
     - hides a resolution failure
     - Rows on every pair of channels: mean of the raw tie difference, plus and minus three
       sigma, within 9 mV, from ramps up and down.
     - ``offset_pair_*`` from ``mismatch``
   * - R20
     - Two bright inputs 9 mV apart each carry about half of the follower current for a few ns,
       so a latch that trips below half lets both set.
     - gives an invalid code
     - The latch trips when its follower current exceeds a 7.5 uA reference, 0.6 to 0.75 of the
       real total at the four corners. The trip under mismatch is not measured yet
       (``signoff/pending``).
     - ``rivals`` (row ``near_rival``)
   * - R21
     - ``done`` at tick 15 told the user to change the inputs while the selector still joined
       ``out`` to the winning input, so ``out`` followed the next pixel.
     - corrupts the held output
     - ``done`` pulses at tick 1, after the selector opens at tick 0, and the inputs must be
       stable from tick 7 until ``done``. The benches change their inputs after ``done``.
     - ``rtl/saawta_ctrl.sv``; every conversion bench
   * - R22
     - The extractor loop rang: 13 deg at tt from a step response with 69 % overshoot, 13 to 25
       deg over the corners. A ringing maximum loop risks a wrong winner near a tie.
     - blocks phase margin
     - Each load has a 9.5 kohm poly resistor (at tt) under its source, each follower is split into a
       latch half and a half into ``sum``, and the shifter's sink mirrors ``sum`` five to one, with a
       fixed source into ``vc`` beside it. The f source is W 116 um L 0.5 um. The loop is measured
       by Tian's method from the compare state of a transient (``doc/failures.rst``). At ss_cold
       and ss_hot its gain stays under 1 at every tone from 5 to 300 MHz, so the row is not
       decided there (``signoff/pending``).
     - ``loop`` (row ``phase_margin``); ``decision_time``; offset and rival rows
   * - R23
     - Node ``f`` sat 10 mV under the supply at ss_cold, so the follower currents, and the latch
       trip fitted to them, followed the f source's triode resistance.
     - latch trip undefined under mismatch
     - The f source is now saturated at every corner (0.18 V or more under the supply in a clear
       win, loop bench). The trip is still a fixed 7.5 uA reference against the winner's follower
       current; three ratiometric latches were tried and none was kept (``doc/failures.rst``).
     - ``rivals_mismatch`` (row ``near_rival_mismatch``, 40 seeds at ss_cold and ff_hot, missed
       in 7 of 80 runs); ``signoff/pending`` (``latch_trip_mismatch``)
   * - R24
     - Joining the output-path plate from vss to ``sel`` after the decision pulled ``sel`` from
       0.814 to 0.722 V at ss_cold, cut the winner's lead to about 20 mV for 15 ns, and delayed
       the settling of ``out`` to about 35 ns.
     - eats the copy budget and the decision margin
     - The plate stays at vss for the whole compare phase, so closing the selector moves only
       ``sel``. The output path is needed only for the sampled currents.
     - ``hold`` prints the settling time of ``out`` within 15 mV after ``valid`` at every corner;
       ``copy_error``
   * - R25
     - ``out`` moved by up to 60 mV at ff_hot after the selector opened at tick 0, while ``done``
       at tick 1 told the user to read it.
     - wrong output when the user reads it
     - ``trk`` opens only after the selector (``trk or any``), dummy halves take back the
       selector's channel charge, and the follower's bias line is low-pass filtered.
     - ``hold`` (own row ``out_hold``, at every corner)
   * - R26
     - The latch reset released at tick 9 set the decision time at the fast and cold corners.
     - hides the analog decision time
     - Releases at tick 7.5 and 8 (schematic) and 8.5 (extracted array) were run. Each sets a second latch
       or none for two inputs 9 mV apart at ss_hot, so the release stays at tick 9. It now
       guards against a 9 mV rival that carries more than the latch reference while the extractor
       settles (R28). At ss_cold and tt the decision time is still the release plus the latch,
       about 1 ns over the analog alone.
     - ``rivals`` (row ``near_rival``); ``decision_time``
   * - R27
     - At ff_hot each losing follower still conducts about 0.9 uA, so seven losers take about
       half of the follower current, and the winner's latch current barely clears its reference.
       With threshold mismatch the decision took 27 and 31 ns in two seeds, and no code came in a
       third.
     - blocks decision time and the copy at ff_hot
     - The fixed source into ``vc`` was widened from W 45 um to W 63 um, which raises the
       followers' share of the f source (their total is about a seventh of the f source and the
       fixed source together).
     - ``decision`` at ff_hot (18.1 ns, was 23.0 ns); ``mismatch`` (row ``copy_error``, still
       missed in 2 of 40 seeds at ff_hot, ``signoff/pending``)
   * - R28
     - Two inputs 9 mV apart both carry more than the latch reference during the first 5 to 8 ns
       of the compare phase, at ff_hot and ss_hot, so an earlier release or a lower reference
       sets the rival's latch too.
     - blocks near_rival once the release or the reference is moved
     - The release stays at tick 9 (R26) and the reference stays at 7.5 uA.
     - ``rivals``; ``rivals_mismatch``
   * - R29
     - At ss_cold the tail leaves saturation during sampling by about 8 mV, because the load
       resistors drop 0.16 V. The sampled path current falls to 16 uA against 19.5 uA at tt. The
       decision bench's headroom prints are taken in the compare phase and do not show it.
     - degrades the sampled boost ratio at ss_cold
     - Not mended. A resistor 0.8 times as long was run and gave a worse copy error at ff_hot (10.5 mV
       against 4.8 mV over 4 and 8 seeds), so it was not taken (``signoff/pending``).
     - offset rows at ss_cold; ``signoff/pending`` (``tail_sampling_headroom``)
   * - R30
     - Comments did not match the circuit: node ``f`` sits about 0.18 V under the supply, not
       0.37 V, and the reference path's load has no resistor, so ``vr`` sits 35 to 80 mV higher
       than planned.
     - wrong basis for the record
     - Comments corrected. The ``vr`` offset is common to every slice and stays inside the
       headroom window at the four corners (``decision`` at 0.8 V and 1.2 V).
     - ``decision`` headroom prints
   * - R31
     - ``make demo`` stopped on a fresh clone, because the macro's configuration names the drawn
       array's GDS, which only ``make layout`` writes.
     - the main job does not run for a new user
     - ``demo`` and ``sim`` build the layout first, as ``crossings`` did, and ``.ci/run`` runs
       ``make demo`` on its clean clone before ``make check``.
     - ``.ci/run``
   * - R32
     - ss_cold, two inputs 9 mV apart at 1.2 V: ``vs`` rose to 0.44 V while both bright drains sat
       at 0.53 to 0.54 V, so both input devices ran at 90 to 105 mV of V_DS, and both latches set.
       ``vr`` was 0.73 V, and the 9.5 kohm load resistors took 0.16 V of the sampled drain.
     - the resolution fails at the slow, cold corner
     - The load degeneration is 4.2 kohm with a 0.21 pF MIM bypass on each load's source, the
       followers are W 12 um, the shifter W 160 um, and ``vr`` is made as 0.63 xr + 0.21 vdd (0.83 V
       at ss_cold). Long-channel loads were run and cost more headroom than degeneration
       (``doc/failures.rst``). The headroom bench prints every signal-path device's margin at the
       end of sampling and 10 ns into the compare phase.
     - ``headroom`` (own row ``compare_headroom``); ``near_rival_mismatch``
   * - R33
     - ff_hot, 0.82 V over 0.80 V after a 1.2 V conversion: every drain rode at 1.81 to 1.83 V and
       node ``f`` within 0.15 V of the supply, the followers sat under threshold and no latch set.
     - no decision with a 20 mV lead
     - The wider shifter and the smaller degeneration keep ``f`` and the winning drain under the
       supply, so the f source stays saturated with seven rivals 20 mV under a winner at 0.8 V.
     - ``headroom`` (``f_source`` margins); ``copy_error``; own row ``crowd_rival``
   * - R34
     - The latch compared each channel with a fixed 7.5 uA reference from the release on, so every
       channel above it set at once and none set where a crowd of near rivals kept the winner's
       share under it.
     - the 9 mV resolution held only for some patterns
     - Each latch integrates its follower current, less a floor from ``vbp`` of the same type and
       length as the f source, on a 4.2 by 4.2 um MIM capacitor held at vdd until the release. The
       first to trip its detector sets and locks the others out through ``hold``. The fixed
       references are gone. The release stays at tick 9, because at tick 8 the runner-up crossed
       only 1.2 to 1.4 ns after the winner at ss_cold under mismatch. The planted latch fault is now
       the integration capacitor at three times its value, and the model follows the race.
     - own rows ``crowd_rival`` and ``near_rival_mismatch``; ``rivals_mismatch`` prints the race
       gap; ``decision_time_model`` (fault ``integration_capacitor``)
   * - R35
     - The loop bench's lowest tone was 5 MHz, and at ss_cold and ss_hot the extractor's gain stayed
       at 0.22 to 0.34 over every tone, so ``phase_margin`` was undecided. The tones saw the state
       after ``vbn`` had recovered from the boost switches' kick, in which the winner's input device
       is in triode.
     - blocks phase_margin and a fault
     - The loop bench holds the nine top plates and ``vbn`` at their values 30 ns into the compare
       phase and takes the loop by Tian's method in AC from 1 kHz up, printing the DC gain, the
       crossing and the margin, or that there is no crossing. The tone method is kept as a check
       on request (0.02 deg apart at tt). On the smaller degeneration the loop first gave 45 and
       41 deg at tt and ff_hot. The second pole sat on the tracking mirror's input ``sum``, now
       at L 0.3 um with two-finger followers on a shared drain, and the load bypass adds phase
       lead near the crossing.
     - ``loop`` (row ``phase_margin``); fault ``miller_capacitor``
   * - R36
     - The benches printed no operating point of the compare phase, so failures were found only
       from reruns with saved nodes.
     - failures invisible in CI's figures
     - The headroom bench prints every margin, the rivals bench prints the winner's and runner-up's
       latch currents 2 ns after the release and the winner's trip ratio over its floor, and the
       near-rival mismatch bench prints the race gap of each seed.
     - ``headroom``, ``rivals`` and ``rivals_mismatch`` logs
   * - R37
     - One input at 1.2 V over seven at 0.8 V, a case the headroom bench did not judge: the winner
       carries the whole tail, its drain sits about 0.15 V under a shared one, and its input device
       was 25 mV (ss_cold) and 67 mV (ss_hot) inside triode.
     - the headroom row missed its worst case
     - The case is part of ``compare_headroom``, and ``vr`` follows ``xr`` more closely (0.83 V at
       ss_cold, 0.96 V at ss_hot).
     - ``headroom`` (row ``compare_headroom``)
   * - R38
     - The loop is held 30 ns into the compare phase, after the decisions (16 to 20 ns into it). At
       10 ns into the compare phase the margin is lower (56.1 deg at tt and 52.0 deg at ff_hot on
       the circuits before R37), and at ss_hot the state moves too fast there to be held within the
       bench's 30 mV bound.
     - the row's state is not the race's
     - The boost units now sit on a gate line of their own, so ``vbn`` moves by under a millivolt
       in the race, and the loop bench holds the state 3 ns after the latch release (55.4 ns). The
       margins there lie within 0.6 deg of those at 72.9 ns at every corner, and the held winning
       drain lies within 15 mV of the transient's (ss_cold, where the extractor still settles).
     - ``loop`` (row ``phase_margin``)
   * - R39
     - The rivals bench printed only codes, and the crowd has no mismatch run.
     - failures of the crowd invisible
     - The rivals bench prints the latch currents and the trip ratio of every judged conversion.
       No mismatch run of the crowd was added.
     - ``rivals`` logs
   * - R40
     - The pending list, the README, the datasheet's model record and the crossings described the
       fixed-reference latch and the old operating point.
     - wrong basis for the record
     - Rewritten from the closing CI run, ``make crossings`` and ``make model-record`` on the
       present circuits.
     - ``signoff/pending``; README; ``doc/datasheet.rst``
   * - R41
     - After a long reset no latch is set, so ``sel`` leaked to 0.12 V (ss_hot) and the first copy
       was 52 mV off.
     - misses the copy row once
     - ``park`` ties ``sel`` to 0.55 ``vdd`` in reset.
     - ``first_copy``
   * - R42
     - The start-up bench began with the bias charged and judged codes only. Released 1 us after a
       discharged start, ``out`` was 129 to 495 mV off.
     - wait not stated
     - Discharged start, copy judged, 2 us wait stated.
     - ``startup``
