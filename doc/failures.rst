Design notes
============

Each note below is a failure met while the first cut was sized, with its cause and its fix. The
runs named here are transients of the array, extractor and bias at one input pattern (channel 3
at 1.02 V, the rest at 1.00 V, switches from PWL sources), on the schematic.

Standard switches are off near 0.85 V at ss_cold
------------------------------------------------

A transmission gate of W 1 um standard devices measured 1.1 Mohm at 0.9 V at ss_cold (1.62 V,
-40 C), because both devices sit below threshold there. The sampled drain and the bottom plates
both live in that range. The `az`, `ref` and `trk` switches therefore use lvt devices, which
measured 25 kohm at W 1 um in the same place. The auto-zero switch stays small (W 3 um) to keep its
injection low, and its leakage at ff_hot is left to the offset rows.

The extractor starves in the compare phase
------------------------------------------

With loads of W 8 um and L 0.5 um and a shifter at 2.2 uA/um, every drain rose to within 0.1 V
of the supply in the compare phase and node `f` pinned at the supply, so the followers carried
almost nothing. The headroom condition of the plan is written at the sampled current, but in the
compare phase the winner carries only about 0.2 ib when its rivals are 20 mV lower, so the
winning load runs at a smaller V_SG than in sampling. The condition that binds is
`V_SG,load(0.2 ib) - V_SG,shifter >= V_dsat` of the `f` source. The fix is a wide shifter at the
followers' current density (64 um at 26.7 uA against 5 um at 2.2 uA) and a 200 um `f` source.

A shifter offset that helps ss_cold breaks ff_hot
-------------------------------------------------

A shifter of L 0.5 um against followers of L 0.35 um raised the sampled drain 0.24 V above `vc` at
ss_cold, which the tails needed, but 0.35 V at ff_hot, where it pushed the loads into triode and
the drains separated by only 40 mV. The shifter and the followers now have the same length and
density, so the sampled drain sits near `vc` at every corner, and the tails' headroom at ss_cold
comes from the loads instead (W 12 um, L 0.75 um).

Slow `vc` rings at the start of the compare phase
-------------------------------------------------

When the tail falls from 4.5 ib to ib, every load must drop from ib/2 to about ib/9, so `vc` must
rise by 0.1 to 0.15 V. Only the follower share of the `f` source current (8.9 uA nominal at first)
charges `vc`, which carried 1.4 pF of load gates, so `vc` took 20 ns to move and overshot, and the
drains rang at about 60 MHz. Doubling the follower current to 17.8 uA and the shifter current to
26.7 uA, with loads of 9 um2 instead of 16 um2, cut the time to a 0.15 V separation from 13 ns to
7 ns at tt and reduced the ringing. Some ringing remains, and the extractor loop's phase margin
is measured by the loop bench.

The extractor loop has little phase margin
------------------------------------------

A 0.5 uA step into the winning drain at a clear win (channel 0 at 1.2 V, the rest at 0.8 V)
rings at about 90 MHz at tt and decays by only a third each period, about 13 deg of phase margin
(loop bench). An AC run of the same state, with the top plates held through 1 Mohm and the loop
broken at the load gates, gave a crossing at 184 MHz and 22 deg. The stage from the winning drain
to node `f` carries the second pole: the winning follower's gm (0.12 mS) is small beside the
shifter's (0.4 mS), so once `vc`, with nine load gates on it, stops following `f`, the shifter
drags `f` down.

Two attempts did not close the row. In the first, twice the shifter current or a 0.5 pF
capacitor on `vc` changed the ringing by less than 10 %. In the second, a 0.3 pF MIM capacitor on
every drain moved the crossing to 50 MHz and gave 54 to 73 deg over the four corners in the AC
run, but the drains then separated so slowly that no latch set within the compare phase (decision
bench, every corner), so it was taken out. The row stays open with the figures of the loop bench.
A stable loop at this tail current needs the crossing lowered without slowing the separation,
for example with a larger follower gm and a smaller `vc` node, and the tail current traded
against the supply budget.

The latch reference did not follow the follower current
-------------------------------------------------------

The latch references were set at 0.625 of the nominal follower current of 17.8 uA. The followers
really share only 10 to 13 uA over the corners, because the 200 um `f` source runs near triode
and the shifter takes slightly more than its share, so the trip sat at 0.9 to 1.1 of the real
total and a latch could set only with the whole current. The references are now 7.5 uA, which
puts the trip at 0.6 to 0.75 of the real total at every corner, above the half that two equal
bright inputs carry. The trip ratio under mismatch is not measured yet.

Two latches set on the first nanoseconds of the compare phase
-------------------------------------------------------------

With in0 at 1.20 V, in1 at 1.18 V and the rest at 0.80 V, both latches set 1.5 ns after `trk`
closed and `valid_q` stayed low (``rivals`` bench, tt). When the bottom plates move to the inputs
the two bright gates rise by about 0.17 V, both drains fall by 0.45 V within a nanosecond, and
node `f` follows them down. Its displacement current flows through both winning followers and
exceeds the latch reference in each, before the extractor has chosen. The lockout through `any`
cannot help, because both latches set within 0.2 ns. The latch reset is now held until tick 9,
1.5 ticks (9.4 ns) after the compare phase starts, so the latches see only the settled extractor. Both
rival rows then pass at every corner, and the decision time stays under 19 ns.

Minimum devices fall out of the model under the width draw
----------------------------------------------------------

The beta-mismatch tool draws each width with a sigma of 2 %um over the square root of W L. A
device of W 0.42 um at L 0.15 um has a sigma of 8 %, and in every one of 40 seeds some such
device fell below the 0.42 um floor of the model bins, so ngspice stopped with no model. Every
device is now wide enough that a 4.5 sigma draw stays above the floor (W 0.65 um at L 0.15 um,
W 0.6 um at L 0.42 um, W 0.55 um at L 1.3 um).

The digital co-simulation reported time reversal
------------------------------------------------

With the conversion control compiled at a precision of 1 ps, ngspice's rejected time steps,
which back up by a few ps after a latch sets, made the Icarus shim print "time reversal" errors,
and the sign-off voids any run with an error. The control's time precision is now 100 ps, which
the shim's tolerance covers. Its outputs then move on a 100 ps grid, well inside a 6.25 ns tick.

The extractor loop rang with any load of useful gm
--------------------------------------------------

The first cut crossed near 184 MHz with 13 to 25 deg of margin, and two attempts on it are
recorded above. Five more were made on the way to the present extractor (loop bench, schematic):

1. The shifter's sink was made a mirror of the followers' current, so that a change of the
   winner's current reaches ``vc`` without waiting for node ``f``. Alone it gave 15 to 18 deg,
   because the crossing rose to 230 MHz.
2. The same with 128 fF of MIM on every drain gave 48 to 56 deg, but decisions took 40 ns at tt
   and none came at ss_hot, because drain capacitance slows the losers' separation.
3. More follower current, or a faster shifter, alone changed nothing (15 to 17 deg). Node ``f``,
   loaded by the W 200 um L 1 um source running near triode, lagged as before.
4. A 9.5 kohm (at tt) poly resistor under each load's source, with the tracking sink and an f source of
   W 116 um L 0.5 um, reached about 50 deg. The step response then read 4 to 8 deg, because the
   output path's drain gives a second, slow route into the winner's drain and the response is
   no longer second order. The loop bench now takes the loop gain by Tian's method at the wire
   from the winner's drain to its follower gates, from the compare state of a transient, with
   the top plates floating. At tt it agrees with an AC run (top plates held through 1 Mohm)
   within 2 deg, and on the first cut's extractor it gives 13.5 deg, as the step response did.
5. With the tracking mirror at L 0.3 um the margin was 54 to 82 deg, but in 2 of 8 seeds at
   ff_hot no latch set in a copy conversion. The mirror's ratio sets the followers' share of the
   f source, so its mismatch moved the winner's latch current under the reference. It is now at
   L 0.4 um with twice the area.

Degeneration costs about 0.16 V of the sampled drain at ib/2, which comes out of the tail
headroom at ss_cold (0.255 V down to about 0.10 V at a 0.8 V input), and the extractor takes
about 76 uA more supply current.

The winner's latch current fell under its reference at ff_hot
-------------------------------------------------------------

With the extractor above and the array extracted, the mismatch bench found no latch set in 3 of
4 copy conversions of seed 1 at ff_hot. The winner's drain led by only 0.14 V after 6 ticks, its
compare node fell to 1.2 V against a detector threshold near 1 V, and its detector never
switched. At ff_hot the lvt follower's threshold is about 0.1 V, so each of the seven losing
followers still leaks about 0.8 uA through drain-induced barrier lowering, and the winner keeps
only about 7 uA of the followers' 13 uA against the 7.5 uA reference. The fixed source into
``vc`` was widened from W 45 um to W 63 um, which raises the followers' share of the f source
(their total is about a seventh of the f source and the fixed source together). The copy error
at ff_hot is then 4.8 mV at most over 8 seeds, and the decision time at ff_hot 18.1 ns instead of
23.0 ns (extracted array). Over the 40 seeds of the CI run, seed 32 still set no latch in one copy
conversion and seed 34 gave 15.3 mV, so the row stays open. A latch whose trip follows the
followers' real current, or followers that leak less at ff_hot, is the next step. A load resistor 0.8 times as long, tried against R29, gave 10.5 mV over 4 seeds
and was not kept.

The held output moved when the next conversion started
------------------------------------------------------

In the first cut ``out`` moved by up to 50 mV at ff_hot (21 mV at ss_cold) between ``done`` and
the next decision (hold bench). Four causes were found and mended, in this order:

1. At tick 0 ``trk`` opened about 0.25 ns before the winner's selector switch, and the kick of
   the ``trk`` switches through the 5 kohm source reached ``sel`` (+8 mV at ff_hot). The ``trk``
   drive is now ``trk or any``, so the bottom plates let go of the inputs only after the latches
   have reset and the selector has opened.
2. Joining the output-path plate from vss to ``sel`` after the decision pulled ``sel`` and the
   winning input down (0.814 V to 0.722 V at ss_cold) and added the channel charge of one more
   switch. The plate now stays at vss for the whole compare phase. The output path is needed
   only for the sampled currents, which keep the (k-1)/2 boost ratio.
3. Opening the selector still moved ``sel`` by 8 mV at ff_hot through the switches' channel
   charge. Half-size dummy switches on ``sel`` take it back, and the step in the follower alone
   is now under 0.5 mV.
4. The follower's bias line moved by 36 to 50 mV when the sample phase started (the drains of
   the boost switches kick ``iref``), and ``out`` followed it by 10 to 20 mV. A 200 kohm and
   1.8 pF low-pass now sits between the follower's diode and its tail and sink.

The hold bench then gives 1.0 to 2.6 mV over the four corners, and ``out`` settles within 15 mV
20 to 26 ns after ``valid`` (schematic).

The mismatch benches missed their operating point
-------------------------------------------------

In some seeds at ss_cold ngspice's gmin stepping failed before the transient. The near-rival
bench now sets a ``.nodeset`` to the reset state and accepts an operating point found by the
transient, because its reset and lead-in conversion clear every latch before the conversions
that it measures.

A fixed-reference latch could not be made ratiometric in time
-------------------------------------------------------------

Three latches that compare each channel's follower current with a fraction of the sum of all
eight were tried on a DC sweep of two rivals sharing 12 uA, with threshold and beta mismatch:

1. Eight PMOS diodes on a shared node, trip at 0.625 of the sum. Over 40 seeds at ss_cold the
   trip spread from 0.564 to 0.718, but at ff_hot the losers' leakage left the winner at most
   0.58 of the sum, so no latch tripped.
2. Each channel clipped by 2 uA at a PMOS diode before the sum. The diode node swings about 1 V
   and lags by 3 to 5 ns, and at ss_cold one seed latched the lower rival from a stale share.
3. An NMOS rectifier, trip at 2.4 uA plus 0.625 of each channel's current above the clip. At
   ss_cold 2 of 10 seeds never decided, because the extractor splits two rivals 9 mV apart only
   about 55 to 45, inside any ratio window plus its mismatch.

None was kept. The latches still compare with a fixed reference mirrored from ``iref``.

The loop bench measured a state that the macro no longer has
------------------------------------------------------------

The extractor section of the loop bench drove the output path's plate from the winning input,
as the first cut did after a decision. Once the plate was held at vss for the whole compare
phase, the output path no longer shares the tail, and the loop at a clear win changed: at tt the
crossing fell from 113 MHz to 18 MHz (105 deg), at ff_hot it stays near 96 MHz (70 deg), and at
ss_cold and ss_hot the gain stays at 0.22 to 0.34 over every tone. The bench now holds the plate
low, and its tones reach down to 5 MHz over a 200 ns window. A slow drift left by the reference
run leaked into the 5 MHz tone by 2 % in the tests, so a line is now fitted jointly with the tones
and removed. At the slow corners the row stays undecided, because no tone shows where the gain
would cross.

The latch release cannot come earlier than tick 9
-------------------------------------------------

With the stable extractor (its fixed source into ``vc`` still W 45 um), the latch reset was
released at tick 7.5 (with the compare phase) and at tick 8 on the schematic, and at tick 8.5 on
the extracted array, at the four corners (``rivals`` and ``decision``).
Each earlier release failed ``near_rival`` at ss_hot, because two inputs 9 mV apart both carry
more than the 7.5 uA reference while the extractor settles, for 5 to 8 ns after ``az`` opens.
The release therefore stays at tick 9. It now guards against a close rival's latch current,
not against the displacement current of node ``f``. It still sets the decision time at tt and
ss_cold (13.8 and 13.2 ns in the CI run, against 12.6 and 12.3 ns on the schematic without it).

The first drawn array broke three rules
---------------------------------------

The rails were first sized for eleven slices, so the twelfth stood past their ends and Magic
flagged its untapped n-well and the m3 spacing to the end strap. The rail length now follows
the slice count. The pfet gate stubs ran only across the rail band and left the gate contacts
loose (met1 width, 36 places), so every stub now runs from its contact to the far edge of the
band. The via from the top-plate line to m4 sat 0.65 um from the MIM edge against the 1.34 um
that the rule for unrelated m3 needs, and was moved 0.8 um lower. The generators also shift a
device with a one-sided gate contact off its origin (0.155 um for the nfet, 0.18 um for the
pfet), which the script corrects.

The phase-margin row judged only the extractor
----------------------------------------------

The loop deck printed the output follower's margin as ``phase_margin`` at each winner level, and
its post-script then printed the extractor's under the same name. Only the last value was judged,
so the row held the extractor alone. This came out when the Miller capacitor was typed at a tenth
of its value (2.3 by 23 um): the follower fell to -7 deg at tt and the row still read 105 deg met.
The deck now prints ``follower_phase_margin``, and ``benches/loop_step.py`` reads both levels back
from the deck's log and prints ``phase_margin`` as the worst of the three loops. The clean run at tt
(``signoff sim signoff/saawta.toml loop --corner tt``) now gives 75.6 deg, set by the follower,
and the planted capacitor gives -7.0 deg, so ``tests/faults/miller_capacitor.patch`` is caught
by the row.

The conversion control missed setup at the cold slow corner
-----------------------------------------------------------

With ``ss_100C_1v60`` as the flow's slow corner, sign-off timing gave +0.22 ns at 100 C but
-0.39 ns with ``ss_n40C_1v60``, on the live path from ``win`` to ``code``. At 1.60 V the ss cells
are slower cold than hot, and the flow's port buffering had picked ``clkdlybuf4s15_1`` delay
buffers, which repair cannot swap because the platform matches cell footprints. The flow now
repairs at the -40 C views and buffers the ports with ``buf_2``. With setup and hold margins of
0.5 and 0.25 ns in the flow, the routed block gives 0.28 ns of setup slack at the slow corner and
0.18 ns of hold slack at the fast corner, with the 5 % derate (``benches/flow.py``).

The reset test first read unknown flops
---------------------------------------

The testbench set ``rst_n`` to 0 in its declaration, so Icarus never saw a falling edge on it
and the flops stayed unknown until the first clock edge. Both testbenches now drive ``rst_n``
from X to 0 at 1 ns. The reset test was checked on a scratch copy of the RTL with one reset
assignment removed, where it counted 20 unknown outputs.

The first model equation could not fit the transistors
------------------------------------------------------

A decision time of a latch delay plus a charge over the winner's lead fitted none of the corners, because
decisions stop below a threshold lead and the number of close rivals matters as much as the
lead. The model now integrates the winner's share of the extractor current in excess of a trip
share, with the share set by every rival through an exponential of its distance. A lead that
never decides on the transistors must also never decide in the model, with a 10 % margin on the
time before ``freeze``, and a point decided by only one of them counts 100 % in ``agreement``.
An early fit penalty could reach zero for a decided point that the model missed, and the fit of
the planted latch fault at ff_hot then gave a 938 ns race delay. The penalty is now at least 1,
with a test, and the fit restarts from its best point to leave local minima.

The first latch fault slowed nothing
------------------------------------

The planned slip, the latch's regeneration pair at a tenth of its width, moved the latch delay by
0.06 ns at tt, so no model row could catch it. The planted fault is now the latch's reference
copy typed at W 4 um against its W 3 um diode, which raises every trip by a third. It lifts the
model's decision time at ff_hot from 15.9 ns to 30.6 ns (model bench on a patched copy).

The model was too slow for a long record
----------------------------------------

With a fixed 20 ps step, Icarus took 31 s for 200 conversions. The model now steps at 0.05 ns only
while the race, a latch or the copy moves, and waits for the next event otherwise, which takes
2.5 s for 200 conversions.

Where the copy error fails at ff_hot
------------------------------------

Both seeds that miss ``copy_error`` at ff_hot (32 and 34 of the CI run) fail in the same
conversion: channel 7 at 0.82 V with the rest at 0.80 V, right after a conversion at 1.2 V. The
traces of ``signoff sim signoff/saawta.toml mismatch --corner ff_hot --samples 34`` on the
extracted array show the cause. In seed 32 channel 7's drain pulls away from channel 6's by only
about 5 mV a nanosecond at first and then stalls, because its residual offset costs it about
3 mV of the 20 mV lead, and no latch sets before ``freeze``. In seed 34 the latch sets 32 ns after
``az`` opens. The selector then joins the held ``sel`` node (at the previous copy, 1.22 V) to
``in7``, which jumps by 155 mV and recovers through the 5 kohm source within about 12 ns. The
follower slews 0.4 V down at 0.024 V/ns (its 30 uA tail on the 1.06 pF Miller capacitor),
undershoots by 20 mV, and is 15.3 mV off at the check. A faster follower would mend seed 34 but
not seed 32, which needs a faster decision at 0.8 V at ff_hot.

A fourth attempt lowered every latch reference from 7.4 to 6.7 uA (``xir`` W 9 um in place of
10 um). At ff_hot seed 34 then settled within 4.9 mV and seed 32 still set no latch, but
``near_rival_mismatch`` fell from 73 to 46 right runs of 80: in 30 runs (25 of them at ss_cold)
one of the two conversions gave no decision that the bench could time, and 4 runs got one order
wrong. The reference was put back.

CI ran past its 30 minutes
--------------------------

With the model, the flow and three planted faults added, the whole CI run took 35 minutes on
8 cores: 28 minutes of benches and 6 of faults. The mismatch bench takes half of the CPU time
(160 runs of about 45 s), so its time step was capped at 0.4 ns in place of 0.2 ns, which makes
a run about a third shorter. Over seeds 1 and 2 at tt and seeds 1 to 34 at ff_hot, the offsets
moved by less than 6 uV and the copy error by up to 0.5 mV. Seed 34 at ff_hot, which gave 15.3 mV
at the finer step, gives 15.0 mV, so it stays at the limit and the row stays listed as missed.

After the change, the CI run of commit 0d8bb84 took 27 minutes 50 seconds on 8 cores, with the
benches at 22 minutes and the faults at 5. The next CI run, of commit 2d4d1e7 (the same circuits
and benches), took 30 minutes 43 seconds, with the benches at 23 minutes and the faults at 6, so
CI sits at its 30-minute aim and went over it once by 43 seconds. The benches keep all 8 cores
busy (11,000 job-seconds in 1,390 s), so only less simulation shortens them: the mismatch bench
takes 44 % of it, the hundred-conversion bench 19 % and the rival seeds 17 %. A 0.4 ns step cap on
the hundred-conversion bench, run alone at ss_hot, still gave 100 right conversions and cut its
run from 462 to 394 s, which would save about 35 s of CI; it was not kept.

The datasheet read the old loop figures
---------------------------------------

Once the loop bench printed ``follower_phase_margin`` from the deck and ``extractor_phase_margin``
with their worst as ``phase_margin`` from its script, ``doc/datasheet_plots.py`` still looked for
``phase_margin`` in the deck's log, found none and stopped; had it gone on, it would have read the
worst of both loops from the script's log as the extractor's margin. It now reads each loop by its
own name, and a test gives it a script log with only the worst of both, which must fail.

The plot of decision time against the winner's lead joined unlike conversions
-----------------------------------------------------------------------------

The first drawing of ``doc/decision_lead.png`` from a CI run split the model bench's points by the
winner's level alone, so the single-rival conversions at 1.2 V (13 ns at 9 mV) were joined into
the line of seven rivals at 1.2 V (26 ns at 9 mV), and the bench's mark for no decision (-1 ns)
was drawn as a time. The script now splits the points by the bench's ``series`` column, names the
leads with no decision in each panel and leaves them out of the curves, and fails on a series it
does not know.

The extractor loop was measured after its bias had recovered
------------------------------------------------------------

The boost switches kick ``vbn`` when they open, and it recovers over about 50 ns, so the winner's
current rises through the compare phase (27 uA at tt 30 ns in, 37 uA once ``vbn`` has settled).
In the settled state the winning drain lies 27 mV above ``vs`` at tt, so the winner's input device
is in triode and the loop gain is small. The tone method's window (100 to 300 ns) saw this
settled state, and the 0.22 to 0.34 that it gave at ss_cold and ss_hot came from it. A first AC
run with only the nine floating top plates held at their values at 72.9 ns settled ``vbn`` in its
operating point, and gave the same state: at tt a loop gain of 3.9 and 113 deg at 14 MHz, against
28.5 and 71 deg at 63 MHz about the state at 72.9 ns.

The loop bench now holds ``vbn`` as well as the top plates at their values in the transient at
72.9 ns, each from an ideal source through 1 ohm and 1 GH, so each node is held at DC and floats
above a few hertz as in the macro. It then runs Tian's series and shunt injections as two AC
sweeps from 1 kHz to 10 GHz. The held operating point's winning drain lies 7 to 16 mV below the
transient's at the four corners, because the transient lags by the loop's settling while ``vbn``
recovers, and ``benches/loop_gain.py`` fails the run beyond 30 mV. The ``trk`` switches must be
closed in the held state. With them open, the bottom plates floated and tt read 91 deg.

The tone method is kept as a check (``--at tone_check=1``), now run as three transients about the
held state, which stays put (the winning drain moved by less than 0.1 mV from 100 to 300 ns). At
tt each of the fourteen tones agrees with the AC run within 0.3 deg and 1 % in gain, and the
margins are 70.85 and 70.98 deg. The runs below are ``signoff sim signoff/saawta.toml loop`` on the
extracted array, one corner each.

========  ==============  =============  ============  ================  ============  ======
Corner    Extractor gain  Crossing       Extractor     Follower          phase_margin  Run
          at 1 kHz        (MHz)          margin (deg)  0.8 / 1.2 V                     time
========  ==============  =============  ============  ================  ============  ======
tt        28.5            63.0           71.0          76.1 / 75.6       71.0          15 s
ss_cold   0.71            none           none          82.9 / 76.2       76.2          14 s
ss_hot    2.98            7.7            138.2         82.5 / 81.6       81.6          13 s
ff_hot    23.2            95.8           55.9          63.1 / 62.7       55.9          13 s
========  ==============  =============  ============  ================  ============  ======

With the Miller capacitor fault applied to a copy, the follower sets the row at every corner:
-7.0 deg at tt, -0.4 at ss_cold, -3.2 at ss_hot and -11.2 at ff_hot.

The margin depends on the instant that is held (``--at compare_time=...``). Earlier instants give
less: at tt 58.6, 63.7, 71.0 and 79.1 deg at 52.9, 62.9, 72.9 and 82.9 ns, and at ff_hot 52.3,
54.1, 55.9 and 57.9 deg. At ss_cold the loop crosses at 62.9 ns (168 deg at 2 MHz) and at 52.9 ns
(123 deg at 10 MHz). At 52.9 ns the state moves so fast that the held drain lies up to 50 mV off
the transient's (23 mV at tt, 26 mV at ff_hot), and ss_hot fails the 30 mV bound. The row keeps 72.9 ns, 30 ns into the compare
phase.

At ss_hot the loop gain rises below 100 kHz, from 1.36 to 2.98 at 1 kHz, far below the crossing.
The losing drains respond there, probably through their ``az`` pfet switches, which sit at zero
V_SG with their sources at the supply and leak into the floating top plates.

The latch compared with a fixed current
---------------------------------------

The latch compared each channel's follower current with a fixed 7.5 uA reference from the release
at tick 9. Every channel above it at the release set at once (seed 11 of the near-rival mismatch
bench at ss_cold and at ff_hot), and none set where a crowd of near rivals kept the winner's share
under it. In the crowd conversions added to the rivals bench (seven inputs 9 mV under the winner),
the winner carried only 2.6 to 3.7 uA at ff_hot against 1.5 to 2.1 uA in each loser, and
`crowd_rival` read 0 there (extracted array, nominal devices).

The latch is now a race. Each channel's copy of its follower current discharges node `c`, a
4.2 um MIM capacitor held at vdd until the release, less a floor from a pfet on `vbp` of the f
source's type and length. The first detector to trip sets its latch and blocks the others through
`hold`. With the release still at tick 9, `close_rival`, `near_rival` and `crowd_rival` read 2 at
the four corners, and `decision_time` is 19.4 ns at tt, 19.2 ns at ss_cold, 20.5 ns at ss_hot and
22.0 ns at ff_hot (extracted array, nominal devices). All 40 seeds of `near_rival_mismatch` are
right at ss_cold and at ff_hot. The smallest race gap is 3.8 ns at ss_cold (seed 11) and 3.9 ns at
ff_hot (seed 37). In seed 11 the runner-up's detector rose 3.6 ns after the winner's, and `hold`
had followed the winner's within 1.0 ns. The smallest gaps all fall in the first of the two
conversions, where the winner's selector switch closes onto a copy held at 0.82 V. Its input then
droops, and the runner-up's current rises, but only after the lockout.

The first floor carried twice its current
-----------------------------------------

The floor was first W 1.8 um, 1/64 of the W 116 um f source. It carried 2.0 uA at tt and 2.4 uA
at ff_hot, because the f source runs within about 0.15 V of the supply, near triode, while the
floor is saturated. At ff_hot the 20 mV decision then took 23.0 ns, and the crowd conversions gave
a valid code 33 to 36 ns after `az` opened (rivals and decision benches, extracted array). At
W 0.9 um the floor carries 1.3 to 1.7 uA over the corners, and the same cases take 22.0 ns and
29 to 31 ns.

The race cannot start before tick 9 either
------------------------------------------

The race was also released at tick 8 (rivals at ss_cold and ff_hot, decision at ss_hot and
ff_hot, the first 8 seeds of the near-rival mismatch bench at ss_cold, extracted array). The
decision time fell to 18.4 ns at ss_hot and 19.5 ns at ff_hot. At ss_cold, however, two inputs
9 mV apart both carry 6 to 8 uA until about 10 ns after `az` opens, and the race counts that
current for both. On nominal devices the runner-up crossed only 1.2 to 1.4 ns after the winner,
and 4 of the 8 seeds gave no valid code in one conversion, with the runner-up crossing 0.2 to
0.8 ns first. The release stays at tick 9, where it waits for the extractor to split close rivals
rather than for a current to settle under a reference.

The race-gap figures were printed twice
---------------------------------------

The first run of the near-rival mismatch bench with the race gap stopped in all 8 seeds, because
ngspice's `meas` prints its own result under the vector's name, which was also the name of the
figure echoed after it. The measured vectors now have names of their own.

The planted latch fault followed the latch
------------------------------------------

The planted fault of the reference copy went with the reference. The latch fault is now the
integration capacitor typed at three times its value (W 12.6 um in place of 4.2 um). On a patched
copy the decision bench gives 32.7 ns at ff_hot and 27.0 ns at tt, against 22.0 and 19.4 ns
without it (extracted array). The model has not been refitted to the race yet, so its
`decision_time_model` row was not run on the fault.

The load resistors took the tails' headroom at ss_cold
------------------------------------------------------

The headroom bench (extracted array) found the tails out of saturation at the end of sampling at
ss_cold by 19 to 23 mV on the extractor with 9.5 kohm under each load, and the input devices of
two rivals 9 mV apart at 1.2 V only 20 mV inside saturation 10 ns into the compare phase, where
the bright drains ride 0.1 V above ``vs``. The resistors dropped 0.16 V at ib/2 while sampling,
and ``vr`` sat at 0.73 V, so a 1.2 V input lifted its gate by about 0.37 V. At ff_hot the f source kept
only 14 mV with seven rivals 20 mV under the winner.

Taking the resistors out (headroom bench, four corners) gave the tails 124 mV at ss_cold but left
the f source 17 mV in triode at ss_hot and 12 mV at ff_hot in that crowd, because the winning
load carries only about ib/11 there and its V_SG falls to 0.30 V (ff_hot) against the shifter's
0.18 V. With loads of L 1 um, a shifter of W 160 um and followers of W 16 um the worst margin
rose to 44 mV, but the extractor loop then crossed at 218 MHz with 18.6 deg at tt and 20.7 deg
at ff_hot (loop bench). Two other ways to the same crossing failed as well. A tracking sink of
ratio 8 with 3.2 kohm under each load gave 56 deg at tt but 37 deg at ff_hot, because the mirror
raises the loop gain above the ``vc`` pole as much as it raises that pole. 3.2 kohm with the sink
at ratio 5 gave 59 and 42 deg. All resistances here are at tt.

The loads now keep 4.2 kohm (at tt) each, the least that holds the loop at 50 deg at ff_hot, and
``vr`` is made as 0.35 xr + 0.31 vdd in place of 0.6 xr + 0.16 vdd, which puts it at 0.78 V at
ss_cold, where the tails at 0.8 V and two rivals at 1.2 V keep equal margins.

Long-channel loads cost twice the headroom of degeneration
----------------------------------------------------------

A load gives the loop a lower gm at the winner's current either through source degeneration,
which costs I R of headroom for a gm cut of 1 + gm R, or through strong inversion, where the
same cut needs an overdrive of about twice that. Both were run without load resistors (headroom
bench, extracted array):

1. W 6 um L 3 um (W/L 2, strong inversion): at ss_cold the tails left saturation by 45 mV at
   the end of sampling, the boost unit by 48 mV, and the input device of the brighter of two
   rivals at 1.2 V by 39 mV in the compare phase.
2. W 36 um L 3 um (W/L 12, the headroom of W 12 um L 1 um): the tails kept 88 mV at ss_cold,
   but the nine gates put about 8 pF on ``vc``, so 10 ns into the compare phase the winning load
   still sat 80 mV (ss_cold) to 190 mV (ff_hot) inside triode, and the loop bench found a loop
   gain of 0.98 at its lowest tone at tt, with no crossing to judge.

The loads stay at W 12 um L 0.75 um with degeneration. In DC runs of single loads (W 3 to 48 um,
L 0.35 to 4 um, at the sampling current of ss_cold and the crowd's compare current of the hot
corners), L 0.75 splits the margin best between the tails at ss_cold and the f source at the hot
corners.

Wide followers starved the latch at ff_hot
------------------------------------------

Followers of W 24 um (with the shifter at W 160 um and 4.2 kohm under the loads) gave the tails
43 mV at ss_cold, against 10 mV at W 8 um, because they run at a lower V_SG while sampling and
lift the sampled drain. At ff_hot, though, the winning follower then sits at 10 to 30 mV of V_SG,
so the winner's drain stays within 57 to 82 mV of the seven rivals' 10 ns into a copy conversion,
against 79 to 114 mV on the extractor before the change, and in seed 1 of the mismatch bench
(ff_hot) the conversions at 0.8 V and 1.0 V set no latch at all (copy_error 1000 mV). The
followers are now W 12 um: the tails keep 21 mV at ss_cold, and the same seed sets its latches
18, 14, 22 and 19 ns after ``az`` opens, against 20, 15, 25 and 21 ns before.

Less degeneration leaves more of the loads' mismatch
----------------------------------------------------

The loads run in moderate inversion at the sampled current (about 20 uA) and carry only a third
of it at a tie with six inputs 20 mV lower, so their threshold mismatch does not cancel exactly
between the two currents. The 9.5 kohm resistors flattened gm/I over that range, and 4.2 kohm
flattens it less. Over seeds 1 to 4 of the mismatch bench the offset sigma per channel rose by
about 35 % at ss_cold (largest 1.54 mV against 1.13 mV) and 18 % at ff_hot (1.82 mV against
1.55 mV), and 9.5 kohm on the present extractor gave the old figures back at ss_cold. Over seeds
1 to 34 at ff_hot the largest sigma is 1.14 mV (channel 6), against 1.00 mV over 40 seeds in the
CI run before the change, so the 2 mV rows still hold there.

The copy of seed 32 at ff_hot fails on the fixed latch reference
----------------------------------------------------------------

With the present extractor seed 34 at ff_hot gives a copy error of 3.6 mV in place of 15.0 mV,
and the other seeds up to 33 give 4.9 mV at most (mismatch bench, seeds 1 to 34). Seed 32 still
sets no latch in the conversion of channel 7 at 0.82 V after one at 1.2 V, but its operating
point is no longer pinned at the supply: 38 ns after ``trk`` closes, node ``f`` sits 186 mV under
the supply (the f source 56 mV inside saturation), the winning follower conducts at 93 mV of V_SG,
and the winner's drain is 116 mV under the seven rivals'. The winner's latch half has settled at
5.5 uA against the 7.5 uA reference, while the seven losers' halves carry 1.0 uA each. A decision
by comparison among the channels would take channel 7 here, so this seed waits for the new latch.

Two latches set at ff_hot with one follower current under the reference
-----------------------------------------------------------------------

With the present extractor, seeds 1 to 11 of the near-rival bench are right at ss_cold, seed 11
included, where both rivals had set before. At ff_hot seed 11 still sets both latches in the
conversion with channel 3 at 1.2 V and channel 4 at 1.191 V. The traces show the extractor
decided: when the latch reset is released, channel 3's latch half carries 13.1 uA and channel
4's 5.0 uA against the 7.5 uA reference, and ``f`` sits 0.30 V under the supply. Channel 3's
latch sets 10.2 ns after ``trk`` closes, and channel 4's follows 0.2 ns later while its current is
still 4.6 uA, before the lockout through ``any`` acts. The fault lies in the latch's release,
which the new latch replaces.

The copy could not be timed after the race latch
------------------------------------------------

The first run of the model bench on the race latch (tt, extracted array) stopped with no copy step
to time, because the copy was timed only after decisions under 15 ns, and the race latch decides
in 16 to 33 ns. A bound of 20 ns would still fail at ss_cold, where `out` slews at 0.020 V/ns and
stood 1.1 to 2.5 % short of its step at tick 15.7 after the decisions at 19 to 24 ns. The bench now
times every step of 0.15 V or more that comes within 1 % of its end by tick 15.7, and reads the
copy offset only where `out` moved less than 0.2 mV in the last 2 ns.

The floor carries little until `c` falls
----------------------------------------

A first reading of the floor, the mean of the eight floors 3 ns after the release (tt, extracted
array), gave 0.35 to 0.9 uA in place of the 1.3 to 1.7 uA that the latch is sized for, because a
floor has no drop while its `c` sits near vdd. The losers keep `c` up, and the winner's floor rose
from under 0.2 uA at the release to within a tenth of its saturated current only 1.5 ns (20 mV
lead) to 4.5 ns (5 mV lead) later. The bench
reads the floor at the winner's detector crossing, where it is saturated (1.36 to 1.45 uA at tt),
and measures the trip charge against that constant floor, as the model integrates it. The floor's
smaller current early in the race then sits in the trip charge (42.3 fC at tt, against 42 to
44 fC of net charge taken from `c`).

The extractor's two parameters traded against each other
--------------------------------------------------------

The first fit of the share voltage and the settling time constant to the decision times (tt,
extracted array) ran to 0.68 mV and 223 ns, with 4.5 % worst difference in the bench's equations.
The pairs 3 mV and 40 ns and 5 mV and 20 ns gave 5.0 and 5.8 %, because within the 43.75 ns
window the decision times fix mostly the product of the two. A fit of both, with a settling
delay, to the logarithm of the winner's over the runner-up's mirror current showed the same
valley (0.222 to 0.235 rms for time constants of 8 to 32 ns at tt) and gave 6.1 to 8.2 % worst
difference at tt, ss_cold and ff_hot. The fit to the decision times was kept, with the time
constant held within the window. In the final runs it sits at 43.75 ns at tt, ss_cold and ss_hot
and at 11.4 ns at ff_hot.

The refitted model catches the planted latch fault
--------------------------------------------------

With the model refitted to the race, the planted integration capacitor at three times its value
was run through the model bench on a patched copy (extracted array). The measured trip charge
rises from 42.3 to 110.4 fC at tt and from 39.7 to 105.3 fC at ff_hot, and `decision_time` reads
27.2 ns at tt and 32.3 ns at ff_hot, against 27.0 and 32.7 ns on the decision bench, so
`decision_time_model` fails at both. Under the fault, `agreement` is 8.4 % at tt but 100 % at
ff_hot, where a 12 mV lead at 1.2 V decides 41.5 ns after `az` on the transistors, 2.3 ns before
`freeze`, and not in the model.

The extractor loop's second pole sat on the tracking mirror
-----------------------------------------------------------

After the re-centring the loop bench gave 45.4 deg at tt and 40.5 deg at ff_hot, both crossing
near 135 MHz. Its deck was rerun from the run folders with the operating point of every
extractor device printed and with small capacitors added one node at a time (extracted array,
tt and ff_hot). The winner's drain holds the dominant pole near 5 MHz, and from ``vc`` to the
drain the response stays within 6 deg of a single pole up to the crossing. Ten femtofarads cost
2 deg on ``sum``, 0.35 deg on ``vc`` and 0.15 deg on ``f``, alike at both corners. At the crossing ``f`` lags the
follower gates by about 36 deg, so the winner's follower current, and with it the mirror's share
of ``vc``, grows there, and the pole of ``sum`` (about 70 fF of gates and junctions against
0.17 mS) carries most of the excess phase. Node ``f``, which the wider shifter and followers
load, matters little.

Three changes together mend it, none of which moves the DC point by more than 7 mV:

1. A 0.21 pF MIM capacitor from each load's source to the supply bypasses the 4.2 kohm
   degeneration above about 190 MHz, which gives about 10 deg of lead at the crossing.
2. The tracking mirror is at L 0.3 (W 2.25 and W 10.5) in place of L 0.4 (W 3 and W 15), which
   speeds ``sum`` and keeps the compare-phase share of the followers.
3. The followers and their second halves have two fingers each around a shared drain, which
   halves the junctions on ``sum``.

The loop bench (``signoff sim signoff/saawta.toml loop``, extracted array) then gives:

========  ==============  =============  ============  ================  ============  ======
Corner    Extractor gain  Crossing       Extractor     Follower          phase_margin  Run
          at 1 kHz        (MHz)          margin (deg)  0.8 / 1.2 V                     time
========  ==============  =============  ============  ================  ============  ======
tt        34.5            143.1          64.9          76.1 / 75.6       64.9          15 s
ss_cold   27.4            58.3           90.5          82.9 / 76.2       76.2          15 s
ss_hot    12.2            34.4           94.5          82.5 / 81.6       81.6          12 s
ff_hot    23.2            140.8          57.6          63.1 / 62.7       57.6          14 s
========  ==============  =============  ============  ================  ============  ======

Held earlier in the compare phase, the extractor gives 56.1 deg (tt) and 52.0 deg (ff_hot) at
52.9 ns and 60.6 and 55.0 deg at 62.9 ns, against 36.1 and 34.9 deg at 52.9 ns before. The tone
check at tt gives 64.85 deg against the AC run's 64.87 deg. The same circuits give
``compare_headroom`` of 60.0, 16.9, 30.9 and 26.0 mV at tt, ss_cold, ss_hot and ff_hot (the boost
unit at the end of sampling binds at ss_cold, and the f source elsewhere), ``decision_time`` of
19.8, 19.6, 21.2 and 22.7 ns, 2 in each rivals row and 8 in ``function`` at every corner, and a
supply current of 445 uA at tt. The shorter mirror draws a smaller ratio at the sink's low V_DS
while sampling, which lowers the sampled drain and costs the boost unit 4.1 mV at ss_cold, of
which the two-finger followers give 0.9 mV back.

Other ways to the loop margin that failed
-----------------------------------------

Each was run on the loop bench's deck at tt and ff_hot (extracted array). Items 5 and 6 were
also run on the decision bench at ff_hot, and item 6 on the headroom bench at ss_cold:

1. More degeneration, 6 kohm in place of 4.2 kohm, gave 52.3 deg at tt and 45.6 deg at ff_hot,
   and each kohm costs about 20 mV of the tails' headroom at ss_cold.
2. A tracking sink of ratio 7 gave 37.9 and 32.4 deg. Ratio 3 gave 47.6 and 43.5 deg and moved
   the followers' share of the f source.
3. A shifter of W 100 gained only 2 deg, and a narrower shifter gives back the f source's
   margin at the hot corners, so it was not run further.
4. The mirror at L 0.15 gave 50.3 deg at tt but 39.0 deg at ff_hot.
5. The mirror at L 0.25 with the old W/L gave 63.2 and 56.0 deg with the bypass capacitors, but
   its ratio rose, the followers' current fell by 9 %, and ``decision_time`` at ff_hot rose from
   22.7 to 23.7 ns. With the sink narrowed to W 8.4 to restore the current, the loop bench's held
   operating point at tt fell into a second DC solution, with the winning drain at 0.05 V and
   the shifter off, 843 mV off the transient, and the bench failed the run as it should.
6. The mirror at L 0.3 with the old W/L (W 11.25) kept 19.7 mV of headroom at ss_cold, but
   ``decision_time`` at ff_hot rose to 23.5 ns.
7. Bypass capacitors of w 13 and w 16 raised the crossing to 179 and 202 MHz at tt and gave
   58.6 and 49.4 deg, against 63.2 deg at w 10, with the mirror of item 5.

New capacitors moved the seeded offsets
---------------------------------------

Over seeds 1 to 4 of the mismatch bench at ff_hot (extracted array), the bypass capacitors first
placed between the degeneration resistors moved single offsets by up to 1.1 mV, and the
3-sigma estimate of pair 3 and 5 reached -9.9 mV. The same capacitors as ideal elements, in a
scratch copy, gave the old offsets within 0.1 mV. The MIM model draws its own mismatch, so the
new instances probably shifted the seeded draws of the devices after them, among them the
degeneration resistors. With the capacitors in one block after the resistors, seeds 1 to 4 give a largest
sigma of 1.74 mV (channel 3) at ff_hot and 1.54 mV at ss_cold, against 1.80 and 1.54 mV before,
the largest pair at 7.6 mV, and copy errors of 3.0 mV at ff_hot and 5.2 mV at ss_cold. A change of
the instance list should therefore be judged on the offsets with many seeds, not on 4.

A single clear winner at 1.2 V left saturation at the slow corners
------------------------------------------------------------------

The headroom bench judged two rivals sharing the tail at 1.2 V and a winner 20 mV over seven
rivals, but not one input at 1.2 V over seven at 0.8 V. That winner carries the whole tail
through its load and its degeneration, so its drain sits about 0.15 V lower than a shared one.
With ``vr`` at 0.78 V (ss_cold) and 0.86 V (ss_hot) its input device was 25 mV (ss_cold) and
67 mV (ss_hot) inside triode 10 ns into the compare phase (headroom bench with the case added,
extracted array), and at ss_hot 4 kT/q alone is 130 mV. The case is now part of the row, and
the divider makes ``vr`` as 0.63 xr + 0.21 vdd in place of 0.35 xr + 0.31 vdd, which follows
the reference slice's drain more closely over temperature: ``vr`` is 0.83 V at ss_cold, 0.96 V at
ss_hot, 1.09 V at tt and 1.35 V at ff_hot. The worst margin is then 16.6 mV at ss_cold (the boost
unit at the end of sampling, which ``vr`` does not move) and 22.7 mV for the clear winner at
ss_hot. The larger gate step at ff_hot for inputs near 0.8 V slows the decision there from 22.7
to 23.7 ns, and the extractor loop at ff_hot moves from 57.6 to 56.2 deg.

A 5 mV tie fell outside the mismatch bench's ramp
-------------------------------------------------

In the first closing CI run, seed 39 at ss_hot stopped the mismatch bench: channel 6 tied about
5 mV above channel 0, and its drain difference came within 1.9 mV of zero on the ramp from 6 mV
below to 6 mV above channel 0 without crossing, because the drains lag the ramp. The bench then
had no tie for that channel, and every offset row at ss_hot had no value. The ramp now spans
10 mV either side. Over 40 seeds at ss_hot the offsets are 1.00 to 1.25 mV sigma per channel and
the pairs within 5.9 mV (``signoff sim signoff/saawta.toml mismatch --corner ss_hot``).

The model bench could not time the copy under the planted latch fault
---------------------------------------------------------------------

With the integration capacitor at three times its value, every decision at ss_cold and ss_hot
comes 24 to 38 ns after ``az`` opens, and no copy step came within 1 % of its end by tick 15.7
(the 200 mV steps stood 1.5 % short). The model bench stopped with no copy step to time, so the
row had no value at those corners and signoff could not count the fault as caught. The time
constant is now read from 10 % to 3 % of the step left, and a step qualifies once it is within
3 % at the check. On the traces of that run the fault's copy then gives 6.3 ns (ss_cold) and
6.0 ns (ss_hot).

The boost switches' rail kicked the tail bias through the array's wiring
------------------------------------------------------------------------

With the boost units moved to a gate line of their own, ``vbn`` still fell by 17 mV at tt when
``boost`` opened and moved 9.1 mV (tt) and 11.8 mV (ff_hot) from the latch release to freeze
(decision bench, extracted array). The extraction showed 20 fF between the ``bst`` rail and the
``vbn`` rail beside it along the whole array, and ``bst`` swings the full supply. ``bst`` now runs
between ``vs`` and ``vdd``, and ``vbn`` between ``vss`` and ``vs``. The move fell to 2.6 mV at tt
and 4.6 mV at ff_hot.

The vs step reaches the tail bias through the tails
---------------------------------------------------

What was left came from ``vs``, which steps by up to 0.4 V when the compare phase starts (inputs
at 0.8 V at ff_hot), through the tails' drain coupling of about 45 fF. On the 0.8 pF plate the
step was 9 mV, and the diode's 100 uS restored it over about 20 ns, so ``vbn`` still moved by
4.5 mV inside the race. A 6.3 pF plate shrinks the step and slows its recovery, so the move inside
the window falls roughly as the square of the capacitance: 0.58 mV at tt, 0.71 mV at ss_cold,
0.40 mV at ss_hot and 0.90 mV at ff_hot (decision bench).

The loop row was held after the race
------------------------------------

The loop bench held the compare state 30 ns into the compare phase (72.9 ns), after the
decisions, because earlier the boost switches' kick on ``vbn`` moved the state too fast to be
held within the bench's 30 mV bound. With the boost units on their own gate line ``vbb``, ``vbn``
moves by under a millivolt in the race (0.58 mV at tt, decision bench), and the bench now holds
the state at 55.4 ns, 3 ns after the latch release, which comes 1.5 ticks after ``boost`` opens at
43 ns. The held winning drain lies 0.0 mV (tt), 14.7 mV (ss_cold), 7.6 mV (ss_hot) and -2.1 mV
(ff_hot) from the transient's. At ss_cold the extractor still settles there: the winning drain
rises by 3.9 mV/ns and reaches the held point about 20 ns later. The runs below are
``signoff sim signoff/saawta.toml loop`` on the extracted array, one corner each, before and after
the change. The output follower does not depend on the instant.

========  ========================  ========================  ======================
Corner    Extractor at 72.9 ns      Extractor at 55.4 ns      Follower 0.8 / 1.2 V
========  ========================  ========================  ======================
tt        71.3 deg at 156.1 MHz     71.2 deg at 156.2 MHz     76.1 / 75.6 deg at
                                                              50 / 53 MHz
ss_cold   95.4 deg at 41.2 MHz      95.5 deg at 40.7 MHz      82.9 / 76.2 deg at
                                                              80 / 89 MHz
ss_hot    104.3 deg at 27.9 MHz     104.1 deg at 28.0 MHz     82.5 / 81.6 deg at
                                                              42 / 44 MHz
ff_hot    63.5 deg at 162.6 MHz     63.0 deg at 162.5 MHz     63.1 / 62.7 deg at
                                                              39 / 41 MHz
========  ========================  ========================  ======================

``phase_margin`` is therefore set by the output follower at every corner but tt, and is 71.2,
76.2, 81.6 and 62.7 deg. Held 1 ns or 6 ns after the release instead (``--at
compare_time=53.4n`` and ``58.4n``), the extractor gives 95.5 and 95.5 deg at ss_cold and 62.9
and 63.1 deg at ff_hot, so the instant no longer matters within the race. The tone check at tt
(``--at tone_check=1``) gives 71.21 deg against the AC run's 71.23 deg, with every tone within
0.2 deg and 0.5 % of it.

CI time grew with the crowd and slow-clock runs
-----------------------------------------------

The crowd under mismatch (80 runs) and the slow-clock bench (four runs) add to a CI that already
sat at its 30-minute aim. Every transient deck now runs with ``.option klu``: the generated
benches, ``hold.sp``, ``array.sp`` and the decks that the mismatch and model benches write. KLU
breaks ``.noise``, so ``noise.sp`` keeps the default solver, and a test fails any deck that
combines the two. The loop bench keeps it too, because its run at tt took 18.2 s with KLU against
17.9 s without. Each bench was run once at tt before and once after the change
(``signoff sim signoff/saawta.toml BENCH --corner tt``, the mismatch bench with two seeds), and
every printed figure agreed within 0.001 %.

===========  ===========  ==========
Bench        Before (s)   After (s)
===========  ===========  ==========
sequence     625          467
model        160          114
array        71           43
rivals       70           56
hold         66           75
function     63           56
decision     60           56
startup      55           45
headroom     42           33
mismatch     31 and 28    31 and 36
===========  ===========  ==========

The mismatch times are those of each seed's ngspice run. Other simulations shared the machine, so
single runs vary by about 15 %. The two benches that came out slower were therefore rerun from
their run folders, with and without KLU at the same time: ``hold`` took 52 s against 58 s, and
seed 1 of ``mismatch`` 25.7 s against 33.4 s.

The first copy after a long reset started from the leakage level
------------------------------------------------------------------

No latch is set in reset, so no selector switch is closed and the follower's hold node ``sel``
(0.4 pF) floats. After a long reset it sat at its leakage level, 0.12 V at ss_hot, and when the
first latch set, the follower had to slew ``out`` up by about 1.1 V, well outside the 0.4 V input
range it is sized for. Its rising slew at ss_hot (about 28 mV/ns, the 30 uA tail on the 1.06 pF
Miller capacitor) does not cover that in the 44 ns from the decision to the next sample phase.

No bench had judged ``out`` in the first conversion after reset, and the benches' operating
point hid the case as well: d_cosim starts every output at 0 there, so the latches were released,
all eight set and ``sel`` sat at the mean of the inputs. The conversion control is now
co-simulated through ``benches/ctrl_cosim.sv``, which sends the latch reset inverted, and
``ctrl_cosim.inc`` inverts it back, so the operating point of every bench is the control's reset
state. The new ``first_copy`` bench (1.20 V over seven inputs at 1.18 V) then gave, on the
extracted array with the other blocks from their schematics:

=======  ================  ========================  =============================
Corner   ``sel`` in reset  ``out`` error, tick 15.9  ``out`` error, next tick 0.95
=======  ================  ========================  =============================
ss_hot   0.121 V           189.6 mV                  52.0 mV
tt       0.899 V           0.5 mV                    0.3 mV
ss_cold  0.810 V           2.7 mV                    1.1 mV
ff_hot   0.256 V           2.0 mV                    0.4 mV
=======  ================  ========================  =============================

The control now has an output ``park``, high while ``rst_n`` is low and up to tick 0 of the first
conversion, and while it is high the follower ties ``sel`` through a small lvt transmission gate
to a divider at 0.55 ``vdd`` (0.89 to 1.09 V, 1.8 uA). The park output is inverted in the
co-simulation like the latch reset. With it ``first_copy`` gave 1.0 mV at ss_hot, 0.8 mV at
ss_cold, 0.2 mV at tt and 0.04 mV at ff_hot (``signoff sim signoff/saawta.toml first_copy``). The
same bench with the winner at 0.82 V over 0.80 V gave 0.2 mV at ss_hot, with 0.99 V over 0.97 V
0.5 mV, and at ss_hot with a 1.98 V supply and at ff_hot with high resistors and capacitors
0.3 mV.

The start-up bench began with the bias already settled
-------------------------------------------------------

The start-up bench started from an operating point, in which the 10 uA had already charged the
6.3 pF on ``iref`` and the follower's filtered bias (200 kohm and 1.8 pF) before the supply
ramped, and it judged codes only. It now starts from a discharged macro (``uic``), ramps the
supply and the reference current together in 10 ns, and judges ``out`` within 15 mV of the
winning input before the next sample phase as well as the code. The release of ``rst_n`` was
then moved over five runs at each corner (extracted array, other blocks from their schematics).
Released 100 ns after the ramp, no valid code came in the first four to seven conversions and
``out`` was 60 to 920 mV off through ten conversions. After 1 us every code was right, but
``out`` was 129 to 495 mV off in the first conversion and came within 15 mV only in the third to
fourth conversion (ff_hot, tt) or not within five (ss_cold, ss_hot). After 1.5 us the first right
copy came in the first to third conversion, and after 2 us and 3 us every conversion was right
(3.5 mV and 0.9 mV at worst). The bench releases ``rst_n`` 2 us after the ramp, and the
datasheet asks for that wait.
