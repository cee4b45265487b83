Design review
=============

The plan was reviewed by reading it against the specification, with hand calculation and the
PDK's model cards, before any circuit was drawn. Its fixes were read once more. A second reading
of the plan and the specification added R18 to R21. Each row gives the failing case, its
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
     - ``rtl/saawta_ctrl.sv``; the logic bench case is not built yet (``signoff/pending``)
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
