# saawta real-number model

`saawta_model.sv` is a real-number SystemVerilog model of the macro for chip simulation. It holds
two modules. `saawta_analog` stands for the analog core, with the ports of the `saawta` subcircuit,
and `saawta_model` wraps it with the conversion control `rtl/saawta_ctrl.sv`, with the pins of the
macro. The model takes the parameters of one corner from an include file that the `model` bench
writes from that corner's transistor runs. `saawta_params_tt.svh` is the committed typical one.

Compile it with Icarus:

    iverilog -g2012 -I model model/saawta_model.sv rtl/saawta_ctrl.sv YOUR_TESTBENCH.sv

To use another corner, add its folder with `-I` and name its file with
`-DSAAWTA_PARAMS='"saawta_params_ss_hot.svh"'`. Each channel's residual offset is drawn from
`+seed=N` (default 1), and `+offset_scale=0` turns the offsets off.

## Equations

The inputs are ranked with their residual offsets. The leader's share of the extractor current is

    share = 1 / (1 + sum over rivals of exp(-(v_leader - v_rival) / share_voltage_v))

so that near rivals count most, and seven rivals 20 mV down hold back the leader more than one.
From the moment `az` opens, and after the race delay that the gate step takes to settle, the
leader's share in excess of the trip share is integrated over time. The race is resolved when the
integral reaches the race charge. A new leader starts the race again. For constant inputs this gives

    t_race = race_delay + race_charge / (share - trip_share)

and a leader whose share stays at or below the trip share never wins. The leader's latch sets
`latch_delay_ns` after both the race is resolved and `latch_rst` is released, which the
conversion control does two ticks (12.5 ns) after `az` opens. `freeze` stops any further set, and
`latch_rst` clears the latches. The decision time from `az` opening to `valid` is therefore

    t_decision = max(12.5 ns, t_race) + latch_delay_ns

Race delay and race charge are taken at the leader's input level, linear between their values at
0.8 V and 1.2 V.

While exactly one latch is set, `out` moves to the selected input plus the copy offset at a
slope of at most `copy_slew_rate_v_per_ns`, and settles with `copy_time_constant_ns`. Otherwise
`out` holds. The supply current is `supply_current_sample_a` while `boost` is high and
`supply_current_compare_a` otherwise, so that its average over a conversion is that of the
transistors.

The model does not read `vdd`, `iref`, `ref_s` or `trk`. The parameters already carry the corner's
supply, and the reference current is taken at its nominal 10 uA.

The model steps every 0.05 ns while the race, a latch or the copy moves, and waits for the next
event otherwise.

## Parameters

| Parameter | Unit | Source in the `model` bench |
|---|---|---|
| `residual_offset_sigma_v` | V | the specification's bound of 2 mV, because a 40-seed mismatch run does not fit in the bench |
| `race_delay_0v8_ns`, `race_delay_1v2_ns` | ns | fit of the decision times |
| `race_charge_0v8_ns`, `race_charge_1v2_ns` | ns | fit of the decision times |
| `trip_share` | 1 | fit of the decision times |
| `share_voltage_v` | V | fit of the decision times |
| `latch_delay_ns` | ns | fit of the decision times |
| `copy_offset_v` | V | mean of `out` less the winning input at tick 15.7 |
| `copy_slew_rate_v_per_ns` | V/ns | mean slope of `out` from 20 % to 60 % of steps of 0.15 V or more |
| `copy_time_constant_ns` | ns | mean time from 90 % to 99 % of those steps, over ln 10 |
| `supply_current_sample_a` | A | mean supply current while `boost` is high |
| `supply_current_compare_a` | A | mean supply current while `boost` is low |

The seven race parameters are fitted together so that the largest relative difference from the
transistors is least. The fit uses 21 conversions: leads of 5, 9, 12, 14, 16, 20, 30, 50 and
200 mV over seven equal rivals, with the rivals at 0.8 V and with the winner at 1.2 V, and leads of
9, 12 and 16 mV over a single rival with the winner at 1.2 V and six inputs at 0.8 V. A conversion
that decides nothing on transistors must decide nothing in the model either, with a tenth of
margin on the 43.75 ns before `freeze`.

## The model bench

`benches/model.py` runs at every corner from `signoff sim signoff/saawta.toml model`. It simulates
the conversions above on transistors with the conversion control in d_cosim, fits the parameters,
writes `saawta_params_CORNER.svh`, and runs the model on the same stimulus in Icarus. It prints:

| Figure | Meaning |
|---|---|
| `agreement` | largest relative difference (%) between the model's and the transistors' decision time over the 21 conversions; a conversion that decides in only one of them counts as 100 % |
| `decision_time` | the model's decision time (ns) for one input 20 mV above the other seven, worst over the two levels and the eight positions, without residual offsets |
| `decision_time_offsets` | the same with the residual offsets of the run's seed |
| `transistor_SERIES_LEADmv`, `model_SERIES_LEADmv` | each conversion's decision time (ns), -1 without a decision |

It also writes `model_points.csv` and `model_parameters.csv` in its run folder for the datasheet.

## Long record

`make model-record` characterises each corner with the `model` bench and then runs 10,000
conversions on the model at that corner's parameters, with random inputs over 0.8 to 1.2 V, a
winner that leads the runner-up by 9 to 200 mV (log-uniform), and the residual offsets of seed 1.
It counts wrong and invalid codes and writes `build/model/record.txt`. `MODEL_RUNS=DIR` takes the
parameters from earlier runs made with `--out DIR` instead.
