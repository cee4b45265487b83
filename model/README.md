# saawta real-number model

`saawta_model.sv` is a real-number SystemVerilog model of the macro for chip simulation. It holds
two modules. `saawta_analog` stands for the analog core, with the ports of the `saawta` subcircuit,
and `saawta_model` wraps it with the conversion control `rtl/saawta_ctrl.sv`, with the pins of the
macro. The model takes the parameters of one corner from an include file that the `model` bench
writes from that corner's transistor run. `saawta_params_tt.svh` is the committed typical one.

Compile it with Icarus:

    iverilog -g2012 -I model model/saawta_model.sv rtl/saawta_ctrl.sv YOUR_TESTBENCH.sv

To use another corner, add its folder with `-I` and name its file with
`-DSAAWTA_PARAMS='"saawta_params_ss_hot.svh"'`. Each channel's residual offset is drawn from
`+seed=N` (default 1), and `+offset_scale=0` turns the offsets off.

## Equations

The model follows the winner latch, which decides by a race. Each input is taken with its
residual offset, and the extractor is taken to see every input settle from a common level once
`az` opens:

    seen_k(t) = v_k (1 - exp(-t / settling_time_constant_ns))

where t runs from `az` opening. The extractor shares its follower current among the eight
channels by the seen inputs:

    I_k = I_follower * exp(seen_k / share_voltage_v) / sum over j of exp(seen_j / share_voltage_v)

`I_follower` is the total follower current into the eight latches, taken at the highest input's
level, linear between its values at 0.8 V and 1.2 V. Near rivals therefore take current from the
leader, and seven rivals 9 mV down hold it back more than one.

From the release of `latch_rst`, which the conversion control gives two ticks (12.5 ns) after
`az` opens, each latch integrates its own current less the floor:

    Q_k(t) = integral from the release of (I_k - floor_current_a) dt, never below zero

The first channel whose charge reaches `trip_charge_fc` sets its latch `latch_delay_ns` after its
crossing. Every other channel that reaches the trip charge within `lockout_delay_ns` of the first
crossing also sets, so a near tie sets two latches and gives no valid code, as on the
transistors. A channel that crosses later is locked out. `freeze` blocks every set, and
`latch_rst` clears the latches and the charges. For one clear winner, whose current is
`I_follower` from the release, the decision time from `az` opening to `valid` is

    t_decision = 12.5 ns + trip_charge_fc / (I_follower - floor_current_a) + latch_delay_ns

While exactly one latch is set, `out` moves to the selected input plus the copy offset at a slope
of at most `copy_slew_rate_v_per_ns`, and settles with `copy_time_constant_ns`. Otherwise `out`
holds. While `park` is high, in reset and up to tick 0 of the first conversion, `out` sits at
`park_level_v`, and the model starts at that level. The first copy after a reset therefore moves
from the park level, as the follower does on the transistors. The supply current is
`supply_current_sample_a` while `boost` is high and `supply_current_compare_a` otherwise, so that
its average over a conversion is that of the transistors.

The model reads the eight inputs, `az`, `latch_rst`, `freeze` and `park` for the race and the copy,
and `boost` for the supply current. It does not read `vdd`, `iref`, `ref_s` or `trk`. The
parameters already carry the corner's supply, and the reference current is taken at its nominal
10 uA.

The model steps every 0.05 ns while the race or the copy moves, lands exactly on each latch set,
and waits for the next event otherwise. The seen inputs settle in closed form, so the model
needs no steps between `az` opening and the release.

## Parameters

| Parameter | Unit | Source in the `model` bench |
|---|---|---|
| `residual_offset_sigma_v` | V | the specification's bound of 2 mV, because a 40-seed mismatch run does not fit in the bench |
| `follower_current_0v8_a`, `follower_current_1v2_a` | A | sum of the eight latch mirror currents (`xfc`), averaged from the release to the winner's detector crossing, on a straight line over the winner's level through every decided conversion |
| `floor_current_a` | A | the winner's floor current (`xfloor`) at its detector crossing, mean over the decided conversions |
| `trip_charge_fc` | fC | the winner's mirror current less `floor_current_a`, integrated from the release at the latch (`rst`) to its detector crossing (`s` at half the supply), mean over the decided conversions |
| `latch_delay_ns` | ns | decision time less 12.5 ns and less that race time, mean over the decided conversions |
| `lockout_delay_ns` | ns | from the winner's detector crossing to the runner-up's set enable (`en`) falling, mean over the decided conversions |
| `share_voltage_v` | V | fit of the decision times, held between 1 and 30 mV |
| `settling_time_constant_ns` | ns | fit of the decision times, held between 1 ns and the 43.75 ns window |
| `copy_offset_v` | V | mean of `out` less the winning input at tick 15.7, where `out` moved less than 0.2 mV in the last 2 ns |
| `copy_slew_rate_v_per_ns` | V/ns | mean slope of `out` from 20 % to 60 % of steps of 0.15 V or more that come within 3 % of their end by tick 15.7 |
| `copy_time_constant_ns` | ns | mean time from 90 % to 97 % of those steps, over ln(10/3) |
| `park_level_v` | V | mean of `out` over the 4 ns that end 1 ns before the release of `rst_n`, where it must move less than 2 mV |
| `supply_current_sample_a` | A | mean supply current while `boost` is high |
| `supply_current_compare_a` | A | mean supply current while `boost` is low |

The latch is measured on its own devices and nodes, which are simulated from their schematic in
every run. Only the two parameters of the extractor are fitted, together, so that the largest
relative difference from the transistors' decision times is least. Within the window the decision
times fix mostly the product of the share voltage and the time constant, and a longer time
constant with a smaller share voltage fits nearly as well. This is why the fitted time constant
often sits at 43.75 ns. The fit uses 21 conversions: leads of 5, 9, 12, 14, 16, 20, 30, 50 and
200 mV over seven equal rivals, with the rivals at 0.8 V and with the winner at 1.2 V, and leads of
9, 12 and 16 mV over a single rival with the winner at 1.2 V and six inputs at 0.8 V. A conversion
that decides nothing on transistors must decide nothing in the model either, with a tenth of
margin on the 43.75 ns before `freeze`.

## The model bench

`benches/model.py` runs at every corner from `signoff sim signoff/saawta.toml model`. It simulates
the conversions above on transistors with the conversion control in d_cosim, measures the
latches, fits the extractor, writes `saawta_params_CORNER.svh`, and runs the model on the same
stimulus in Icarus. It prints:

| Figure | Meaning |
|---|---|
| `agreement` | largest relative difference (%) between the model's and the transistors' decision time over the 21 conversions; a conversion that decides in only one of them counts as 100 % |
| `decision_time` | the model's decision time (ns) for one input 20 mV above the other seven, worst over the two levels and the eight positions, without residual offsets |
| `decision_time_offsets` | the same with the residual offsets of the run's seed |
| `transistor_SERIES_LEADmv`, `model_SERIES_LEADmv` | each conversion's decision time (ns), -1 without a decision |

It also prints every parameter and writes `model_points.csv` and `model_parameters.csv` in its run
folder for the datasheet.

## Long record

`make model-record` characterises each corner with the `model` bench and then runs 10,000
conversions on the model at that corner's parameters, with random inputs over 0.8 to 1.2 V, a
winner that leads the runner-up by 9 to 200 mV (log-uniform), and the residual offsets of seed 1.
It counts wrong and invalid codes and writes `build/model/record.txt`. `MODEL_RUNS=DIR` takes the
parameters from earlier runs made with `--out DIR` instead.
