saawta datasheet
================

saawta is an eight-input voltage winner-take-all macro on SKY130. It finds the highest of eight
pixel voltages from the line sensor of a laser-triangulation gauge, reports its index as a 3-bit
code and copies its voltage to an output that drives 1 pF. It converts at 10 MS/s from one supply
of 1.62 to 1.98 V over -40 to 105 C, and it resolves 9 mV between any two inputs.

Each input is a low-threshold NMOS whose gate sits on the top plate of a 0.52 pF MIM capacitor.
All input devices share one source node. In the sample phase every input device is
diode-connected through its auto-zero switch while its bottom plate is held at an internal
reference ``vr``, and the tail current is boosted so that every path carries the same current.
Each capacitor then holds its own device's gate voltage, threshold included. In the compare
phase the bottom plates move to the inputs, so the threshold mismatch of the input devices drops
out of the race. A current-mode maximum extractor with PMOS loads picks the channel with the
highest gate, a latch per channel races the others on its share of the extractor current, and
a separate two-stage
Miller follower copies the winning input to ``out``. The conversion control
(``rtl/saawta_ctrl.sv``) sequences the phases and registers the result.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``in0`` ... ``in7``
     - analog input
     - 0.8 to 1.2 V from a source of 5 kohm or less, stable from tick 7 until ``done``
   * - ``iref``
     - analog input
     - 10 uA sunk from the pin into the bias mirror
   * - ``out``
     - analog output
     - copy of the winning input, 1 pF load, held from the decision until the next decision
   * - ``clk``
     - digital input
     - 16 to 160 MHz (1 to 10 MS/s), 16 ticks a conversion
   * - ``rst_n``
     - digital input
     - reset, active low, asserted asynchronously; release it from a register on ``clk``,
       because the control has no reset synchroniser and its flow times the release like any
       other input. At power-up hold it low for at least 2 us after ``vdd`` and the reference
       current have reached their levels
   * - ``code[2:0]``, ``valid``
     - digital output
     - live winner code, ``valid`` high while exactly one latch is set
   * - ``code_q[2:0]``, ``valid_q``
     - digital output
     - registered result of the last conversion, ``valid_q`` high only for exactly one set latch
   * - ``done``
     - digital output
     - one clock wide in tick 1, when ``code_q`` and ``out`` hold the last conversion's result

Inside the macro the conversion control drives ``az``, ``ref``, ``trk``, ``boost``,
``latch_rst`` and ``freeze`` into the switch drivers and ``park`` into the output follower, and
reads ``win[7:0]`` from the latches.

Conversion sequence
-------------------

One conversion takes 16 ticks of ``clk``. The diagram below was drawn from an Icarus run of
``rtl/saawta_ctrl.sv`` with one latch setting 2 ns after the latch reset is released, so the
registered code changes from 3 to 5 at tick 15. Each character is a quarter of a tick.

.. code-block:: text

   tick       0   1   2   3   4   5   6   7   8   9   10  11  12  13  14  15  0   1
   clk        --\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_/-\_
   az         ____/-----------------------\_______________________________________/---
   ref        ____/-----------------------\_______________________________________/---
   boost      ____/-------------------------\_____________________________________/---
   trk        ______________________________/---------------------------------\_______
   latch_rst  ------------------------------------\___________________________/-------
   freeze     ________________________________________________________/-------\_______
   done       ____/---\___________________________________________________________/---
   code_q     ===========================================================X============
                              previous result                        new result

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Tick
     - Event
   * - 0
     - The latches reset, the selector opens and ``out`` holds. ``trk`` falls, and the drivers
       release the bottom plates from the inputs only after the selector has opened.
   * - 1
     - ``az``, ``ref`` and ``boost`` rise (sample phase). ``done`` pulses with the last result.
   * - 7
     - ``az`` falls and ends the sample phase. The drivers open ``ref`` one gate delay later, so
       the bottom plate is released after the top plate.
   * - 7.5
     - ``boost`` falls and ``trk`` rises on the falling clock edge (compare phase).
   * - 9
     - ``latch_rst`` falls. Each latch integrates its follower current, less a small floor, on a
       capacitor that was held at ``vdd``. The first to trip sets, blocks the other seven and
       closes its selector switch, and ``out`` starts to follow the winning input.
   * - 14
     - ``freeze`` holds the latches.
   * - 15
     - ``win[7:0]`` is registered and encoded into ``code_q``, and ``valid_q`` is set only for a
       one-hot vector.

The decision time is measured from the falling edge of ``az`` at the array (50 % of ``vdd``) to
``valid`` high with the right code. Because the latch reset is held until tick 9, 12.5 ns after
``az`` falls, no decision can come earlier than about 13 ns.

Using saawta
------------

Reference current
   Sink 10 uA into ``iref`` from a source that stays in compliance with the pin near 0.6 to
   0.7 V (loop bench operating points, four corners). The pin is the gate of the tail mirror and
   carries a 6.3 pF MIM decoupling capacitor (56 by 56 um), which your source charges at
   power-up. Every bias in the macro is mirrored from this current, the latch floors included.
   No bench runs at another reference current.

Inputs
   Drive each input from 5 kohm or less. The benches use exactly 5 kohm with real edges. In every
   conversion the input charges its 0.52 pF sampling capacitor from ``vr`` to the input through
   the ``trk`` switch (3 to 6 kohm), and the winning input also charges the selector's 0.4 pF
   hold capacitor. A higher source impedance slows the gate step at the start of the compare
   phase and the copy to ``out``. Keep the inputs stable from tick 7 until ``done`` and change
   them after ``done``.

Reading ``code_q``
   Sample ``code_q`` and ``valid_q`` with ``clk`` while ``done`` is high. They change only at
   tick 15, so they are also stable from tick 15 until tick 14 of the next conversion. A code
   with ``valid_q`` low has no single winner (no latch or more than one latch set) and must be
   discarded. ``code`` and ``valid`` follow the latches directly and change during the compare
   phase.

Reading ``out``
   ``out`` settles within 15 mV of the winning input some 20.5 to 26.3 ns after ``valid`` (hold
   bench), which is before tick 15 at every corner. It then holds within the ``out_hold`` row
   from ``done`` until the next decision, which comes no earlier than tick 9 of the next
   conversion. Sample ``out`` between ``done`` (tick 1) and tick 8 of the following conversion.
   The follower is specified for 1 pF, and the loop bench shows its phase margin with 1.15 pF.

Reset
   ``rst_n`` clears the sequencer at once. The first conversion starts on the first rising
   ``clk`` edge after release, and its result appears with ``done`` in tick 1 of the second
   conversion. While ``rst_n`` is low, and up to that first edge, the control holds ``park``
   high. No latch is set in reset, so ``park`` ties the follower's hold node to 0.55 ``vdd``
   (0.89 V at 1.62 V, 1.09 V at 1.98 V), and ``out`` sits at that level. The first copy after a
   reset of any length therefore starts inside the input range and settles like any other
   (``first_copy`` row, taken after a reset held from the operating point).

   At power-up, hold ``rst_n`` low for at least 2 us after ``vdd`` and the 10 uA reference
   current have reached their levels. In that time the reference current charges the
   capacitor on ``iref``, and the follower's bias settles through its 200 kohm and 1.8 pF
   filter. The ``startup`` bench starts from a discharged macro, ramps the supply and the
   reference current together in 10 ns, and releases ``rst_n`` 2 us later. It judges the code
   and ``out`` (within 15 mV of the winning input before the next sample phase) in each of the
   first five conversions, and every corner gives both right from the first conversion.

   A shorter wait gives no valid code for several conversions and leaves ``out`` wrong for
   longer. The same bench with ``rst_n`` released earlier, run outside CI on the present
   circuits (extracted array, other blocks from their schematics), gave:

   .. list-table::
      :header-rows: 1
      :widths: 20 80

      * - Wait
        - First conversions after the release
      * - 100 ns
        - no valid code in the first four (ff_hot) to seven (ss_cold) conversions, and ``out``
          60 to 920 mV off the winning input through all ten conversions run
      * - 1 us
        - every code right, ``out`` 129 to 495 mV off in the first conversion, and within 15 mV
          only from the third (ff_hot) or the fourth (tt), and not within the five run at ss_cold
          and ss_hot (57 and 51 mV off in the fifth)
      * - 1.5 us
        - every code right, ``out`` within 15 mV from the first conversion at tt and ff_hot, the
          second at ss_hot and the third at ss_cold
      * - 2 us
        - every code right, ``out`` within 3.5 mV from the first conversion at every corner

Electrical characteristics
--------------------------

Every figure below is printed by the benches of ``signoff/saawta.toml`` in one sign-off run.
The rows that the run missed, could not decide or does not build yet are listed as open under
the status of the rows, with their reasons, and stay in ``signoff/pending``. The
tables, the status list and the two plots are generated by ``make datasheet``, which runs
``doc/datasheet_plots.py`` on the run folder and writes ``doc/characteristics.rst``,
``doc/offset_histogram.png`` and ``doc/decision_lead.png``. The generated file names the run
it read. The plot of decision time against the winner's lead needs the model bench's points of the same
run (``spec/model/CORNER/model_points.csv``), and the script stops with an error naming the missing files
when they are absent.

Conditions, unless a row says otherwise: inputs from 5 kohm with real edges, 1 pF on ``out``,
10 uA into ``iref``, conversion control as RTL in ngspice's d_cosim, 10 MS/s. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 105 C) and ff_hot (ff, 1.98 V,
105 C). The mismatch rows take 40 fixed seeds with threshold and beta mismatch and switch charge
injection, after auto-zero and with no trim.

.. include:: characteristics.rst

Residual offset
^^^^^^^^^^^^^^^

The residual offset is what auto-zero leaves: beta mismatch of the input devices and of the
loads, attenuation mismatch of the capacitors against their parasitics, and switch charge
injection. The mismatch bench takes each channel's tie against channel 0 after a fresh
auto-zero, with the six other inputs 20 mV lower, at 1.2 V (tt, ss_cold, ss_hot) or 0.8 V
(ff_hot). The table gives the level beside each offset and pair figure. Each channel's offset is
printed relative to the mean of the eight, scaled by the square root of 8/7. The pair rows take
the raw tie difference of every pair, so an offset common to all seeds counts as well.

These conditions are not the worst ones. Offsets taken at 0.8 V were larger than at 1.2 V at
every corner, and the spread between channels was larger with all eight inputs equal than with
six of them 20 mV lower, so the table does not give the worst case and the margin to the 2 mV
rows and the 9 mV resolution is smaller than it suggests.

Decision time
^^^^^^^^^^^^^

The latches race from the release at tick 9, 12.5 ns after ``az`` falls. Each channel's copy of
its follower current discharges a node of about 40 fF from ``vdd``, less a floor of about 1.5 uA
mirrored from the same bias as the extractor's f source, so the ratio of floor to follower current
holds over the corners. The channel that carries most of the current trips first, about 5 to
8 ns after the release with a 20 mV lead, and its set blocks the others through ``hold`` within
about 1 ns. Two inputs 9 mV apart split the extractor current about 55 to 45, and under mismatch
the runner-up still trips at least 3.5 ns after the winner, or not before ``freeze`` (race gap
in the table). The race is slowest at ff_hot, where the losing followers leak most and the gate
step for inputs near 0.8 V is largest. With seven rivals 9 mV under the winner the winner's
share is small. Under mismatch that decision took up to 41.7 ns from ``az`` at ff_hot
(``rivals_mismatch``, 40 seeds, in the run of the table), which is still before ``freeze`` at
43.75 ns but leaves little room. The decision slows as the winner's lead over the runner-up shrinks, and the model
bench records it against that lead at 0.8 and 1.2 V (plot above, when the run holds it).

Headroom
^^^^^^^^

The headroom bench judges every device of the signal path at the end of the sample phase, just
after the latch release and just after ``freeze``: the input devices of the winner and the runner-up, the tail and
boost units, the winner's load and follower halves, those of a runner-up that still shares the
tail, and the f source. Each margin is V_DS less the larger of the saturation voltage and 4 kT/q.
The array's devices are read through measuring copies in the bench, because the extracted array
renumbers them. The cases are seven rivals 20 mV under a winner at 0.8 V and at 1.2 V, two inputs
9 mV apart at 1.2 V, and one input at 1.2 V and at 1.0 V over seven at 0.8 V. The worst margin
at each corner is in the table.

At ss_cold the tail sets the margin just after the latch release, with seven rivals under a
winner at 0.8 V. The sampled drain is one load V_SG and one degeneration drop under the 1.62 V
supply, and in the compare phase ``vr`` (0.97 V at ss_cold) divides the room between the tails
at 0.8 V and the input devices at 1.2 V. At ss_hot the input device of a single winner at 1.2 V
sets it, because that winner carries the whole tail and its drain sits lowest. At ff_hot the
winning load sets it at ``freeze`` with the rivals at 0.8 V, and at tt the f source.

Output settling
^^^^^^^^^^^^^^^

The settling figures come from the hold bench (``benches/hold.sp``) of the same run, not from a
separate waveform. It steps the inputs across the full range after each ``done`` and prints the
time from ``valid`` until ``out`` stays within 15 mV of the winning input. The worst of its six
conversions is listed for each corner.

Supply current
^^^^^^^^^^^^^^

The supply current row is the average over conversions at 10 MS/s at tt (``function`` bench).
The other corners come from the same bench's log. In the compare phase at tt the array, the
maximum extractor, the bias, the drivers and the latches together draw about 275 uA and the
output follower about 120 uA (its park divider 1.8 uA of it), according to the loop bench's
operating-point prints in the same run. The nine tails share ``ib`` of 40 uA in the compare
phase and 4.5 times as much while sampling, and the reference path draws about 20 uA at all
times.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
input-referred noise is an estimate. It adds the noise that the sample phase freezes on the
capacitor to the noise of the compare phase, both from ``.noise``. ``make noise`` runs
``benches/noise.sp`` at tt on the schematics of every block (the array too). The figures below
come from one run of ``make noise NOISE_BUILD=build/datasheet/noise`` on commit f15873f, which
took about 16 s.
The deck ties channels 0 and 1 at 1.0 V with the six others at 0.98 V, which is where noise
decides the race.

The sample phase is defined at DC, because every gate is joined to its drain, so ``.noise`` runs
there directly. The compare phase is not: the top plates float, and ``.op`` would settle each
gate at its own drain. The deck therefore runs a transient from the sample phase into the
compare phase, reads every top plate 17 ns after ``trk`` closes, and holds each one at that value
through a noiseless 1 Mohm resistor for ``.op`` and ``.noise``. The hold moves the gate by under
1 uV and its high-pass corner (about 0.3 MHz) lies below the band. The 5 kohm source resistors
are noiseless, so the figure is the macro's own.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure (``make noise``, tt, schematic)
     - Value
     - Band
   * - Sampled noise across channel 0's capacitor (``.noise`` in the sample phase)
     - 208 uV rms
     - 1 MHz to 100 GHz
   * - kT/C of the 0.52 pF sampling capacitor alone, for comparison
     - 89 uV rms
     -
   * - Compare-phase noise referred to ``in0``, at the drain difference of the tied channels
     - 264 uV rms
     - 1 to 100 MHz
   * - Compare-phase input noise density at 10 MHz
     - 24.3 nV/rtHz
     -
   * - Input-referred noise per channel, both added in quadrature
     - 337 uV rms
     -

The sampled figure is the noise of the voltage across the capacitor, which the top plate keeps
when ``az`` opens. It is taken as input-referred with no further scaling, because the
attenuation of the input step to the gate (0.75 at 10 MHz) scales the held charge the same way.
The parasitic capacitance of the top plate is left out of that step, so the figure is an
estimate. The sampled noise is about 2.3 times kT/C because the diode-connected input device and
the switches add their own noise in the sample phase. The band of the compare phase ends at
100 MHz, twice the noise bandwidth of a decision that integrates for about 10 ns. Below 1 MHz
the noise is largely common to the sample and compare phases of one conversion, so the auto-zero
cancels it. The difference of two channels carries the square root of 2 times the per-channel
figure, about 0.48 mV rms, against the 9 mV that two inputs must be told apart by.

The same run checks that the noise sources are real. The extractor's poly load resistor
(``res_high_po_0p35``, 3.7 kohm) gives 1.00 times 4kTR. The ``trk``, ``az`` and selector
transmission gates, each fully on at its working level, give 0.81, 0.76 and 0.79 times 4kT over
their on resistance, positive as they must be. No ``nfet_g5v0d10v5``, whose fully-on noise the
PDK gives as negative, is used in saawta.

Layout of the input array
-------------------------

.. figure:: wta_array_layout.png
   :width: 100%

   The input array as drawn by ``layout/wta_array.tcl`` from the PDK's device generators (Magic),
   redrawn by ``make layout-plot``.

The input array is the one drawn block. Twelve slices stand side by side on a 20 um pitch, in
one orientation: a dummy, channels 0 to 7, the output path, the reference path and a second
dummy. Each slice has its 16 by 16 um MIM capacitor in the row at the top, then its ``az``,
``ref`` and ``trk`` transmission gates, then its input device (W 40 um, L 0.5 um), and its tail
base and boost units (L 2 um) at the bottom. The source node ``vs``, the tail bias, the boost
drive, ``vr`` and the switch drives run as straight shared rails along the row. The array
measures 249 by 66 um. It passes DRC and LVS, and every bench simulates it from its extraction
(capacitance only), as the run named in the characteristics shows.

Real-number model
-----------------

``model/saawta_model.sv`` is a real-number SystemVerilog model for chip simulation in Icarus.
It holds two modules. ``saawta_model`` has the pins of the port table (with ``vdd``, the inputs,
``iref``, ``out`` and ``supply_current`` as ``real``) and instantiates ``saawta_ctrl`` and
``saawta_analog``, wired as in ``circuits/saawta.spice``. ``saawta_analog`` is the analog core
alone, with the pins of the subcircuit ``saawta`` and a ``supply_current`` output. It models each
channel's residual offset, the extractor's split of the follower current among the eight
channels, the race of the eight latches from the release (each integrates its share less the
floor, the first to reach the trip charge sets, and a second that reaches it within the lockout
delay sets too, so a near tie gives no valid code), reset and freeze, the copy to ``out`` with its
settling and copy error, ``out`` at the park level in reset, and the supply current. The follower current, the floor, the trip
charge and the latch and lockout delays are measured on the latch devices of the transistor run,
and only the share voltage and the settling time constant are fitted (``model/README.md``).

Compile the model with the conversion control and your testbench:

.. code-block:: text

   iverilog -g2012 -I model -o tb.vvp model/saawta_model.sv rtl/saawta_ctrl.sv tb.sv
   vvp tb.vvp +seed=7

The model reads the parameters of one corner from an include file. ``model/saawta_params_tt.svh``
is the default for tt. The model bench writes the file of each corner it characterises
(``saawta_params_CORNER.svh``, in ``spec/model/CORNER`` of the run), and you select it with that
folder on ``-I`` and its name in ``-DSAAWTA_PARAMS``. ``+seed=N`` draws the residual offsets of
the eight channels, so a fixed seed repeats a run exactly. Drive ``vdd``, the inputs and
``iref`` as reals in volts and amperes, and ``clk`` and ``rst_n`` as for the macro. Read
``supply_current`` in amperes.

The rows ``model_agreement`` and ``decision_time_model`` hold the model's decision time to the
transistors within 15 % at each corner, from the model bench's characterisation of that corner.
Use the model for records too long for the transistors, such as sweeps of the input range or
many seeds of offset.

Long record on the model
^^^^^^^^^^^^^^^^^^^^^^^^

``make model-record`` characterises each corner with the model bench and then runs 10,000
conversions on the model with random inputs over 0.8 to 1.2 V and a random winner lead of 9 mV or
more, with the residual offsets of seed 1 drawn at the specification's 2 mV sigma (1.8 times the
worst measured sigma, because a 40-seed run does not fit in the bench). It counts a code as wrong
when it names another channel and as invalid when no single latch sets or two latches set. The
figures below are from one run of ``make model-record MODEL_RUNS=build/signoff/saawta``, which
takes its parameters from the model bench of the CI run that the characteristics name (commit
f15873f).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - Right
     - Wrong
     - Invalid
     - Smallest lead that failed
     - Slowest right decision
   * - tt
     - 10,000
     - 0
     - 0
     - none
     - 29.8 ns
   * - ss_cold
     - 10,000
     - 0
     - 0
     - none
     - 31.4 ns
   * - ss_hot
     - 9,998
     - 0
     - 2
     - 9.05 mV
     - 31.6 ns
   * - ff_hot
     - 9,999
     - 0
     - 1
     - 9.05 mV
     - 34.2 ns

No corner gave a wrong code. The three invalid codes at the hot corners come from leads of 9.05
and 9.45 mV over the runner-up, which the residual offsets of seed 1 (drawn at 2 mV) shrink
further. In each of them a second latch reached its trip charge within the lockout delay of the
first, so ``valid`` rose and fell again. The slowest right decisions, 34.2 ns at ff_hot, come from
a small lead over a crowd of near rivals and fall before ``freeze`` (43.75 ns after ``az``
opens).

Changes from the 3.3 V design
-----------------------------

The technique was first shown at 3.3 V in a 0.35 um process in "A Winner-Take-All Circuit with
Offset Cancellation" (Journal of the Institute of Electronics Engineers of Korea, 2008). Its
section II builds the common-source winner-take-all with a current-mode maximum extractor. Its
offset analysis (sections III and V) leads to a small beta_P/beta_N, long-channel PMOS devices
and a low bias current, and its section IV adds the auto-zero of the input devices with a tail
boost of (k-1)/2 during sampling. At 1.8 V in SKY130 the same principle needs the
following changes.

Headroom at the slow, cold corner
   At 3.3 V the tail, the input device and its PMOS load stack with room to spare. At 1.62 V and
   -40 C the lvt PMOS threshold alone is about 0.74 V, and it moves by about 0.5 V between
   ss_cold and ff_hot. No fixed sampling reference fits both ends, because a reference that
   keeps the tails saturated at ss_cold cuts off the input devices at ff_hot. saawta makes
   ``vr`` inside the macro from a reference slice, so it follows the sampled drain over the
   corners (0.97 V at ss_cold to 1.61 V at ff_hot, decision bench). The input device is a wide lvt NMOS (W 40 um,
   L 0.5 um) in weak inversion, the loads are lvt PMOS devices, and the extractor's level shifter
   is an lvt PMOS diode matched to the followers, because an NMOS shifter does not track them over
   the corners. The tails at the end of sampling at ss_cold keep the thinnest margin of the
   design (Headroom, above).

Small beta_P/beta_N
   The 2008 analysis shows that every offset term except the NMOS threshold falls with
   beta_P/beta_N, and that after auto-zero the residual follows the beta mismatch of the input
   devices (section IV, equation 16). saawta keeps the ratio small with wide input devices (W/L
   80) against loads of W/L 16, whose gm a 4.2 kohm poly resistor (at tt) under each source
   divides. A 0.21 pF MIM capacitor beside each resistor bypasses it near the extractor loop's
   crossing, for phase lead. The loads run in weak or moderate inversion, so their own threshold
   mismatch cancels through sampling, although less well than with the 9.5 kohm of an earlier
   design, which took the tails' headroom at ss_cold. Long-channel loads, as the 2008 paper
   advises, were run and not kept (headroom bench, extracted array, ``doc/failures.rst``). At
   W 6 um and L 3 um, in strong inversion, the tails at ss_cold left saturation by 45 mV at the
   end of sampling. At W 36 um and L 3 um the nine gates put about 8 pF on the common node
   ``vc``, the winning load was still 80 to 190 mV inside triode 10 ns into the compare phase, and
   the extractor loop could not be judged. Degeneration gives the loads their output resistance
   for less headroom than a long channel.

Switches
   At 3.3 V standard transmission gates have ample overdrive. At 1.62 V and -40 C a standard
   gate of W 1 um measured 1.1 Mohm near 0.9 V, where the sampled drain and the bottom plates
   sit, because both of its devices are below threshold there. The ``az``, ``ref`` and ``trk``
   switches are therefore lvt transmission gates. The auto-zero switch is kept small (W 3 um) for
   low charge injection, ``ref`` and ``trk`` are W 4 um (NMOS) and W 8 um (PMOS), and the drivers
   open the bottom plate after the top plate. Charge injection is in every transient, so the
   residual offset rows include it.

Boost ratio
   The tail is boosted by (k-1)/2, 3.5 for eight inputs, so that each of the nine paths (eight
   channels and the output path) carries ``ib/2`` while sampling. The 2008 paper switches a bias
   current. In saawta each slice has its own tail of a base unit (W 6 um, L 2 um) and a boost unit
   3.5 times wider, switched at its drain, so the ratio is set by device widths. A switched bias
   line would have needed about 125 ns to settle against a 37.5 ns sample phase. The output
   path's slice keeps its share in the sample phase so that the ratio holds, and its bottom plate
   is held at ``vss`` in the compare phase so that it never takes the tail from the channels.
