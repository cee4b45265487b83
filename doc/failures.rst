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
