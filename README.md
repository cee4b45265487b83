# saawta

saawta is an eight-input, offset-cancelled voltage winner-take-all macro on SKY130 for the line
sensor of a laser-triangulation displacement gauge. It finds the brightest of eight pixel
voltages (0.8 to 1.2 V) at 10 MS/s, reports its index as a 3-bit code and copies its voltage to
an output that drives 1 pF. Each input device is auto-zeroed on its own MIM capacitor, so the
threshold mismatch of the input devices drops out of the race, and the supply is 1.62 to 1.98 V
over -40 to 105 C.

```
             5 kohm                x0..x7, xo                fd0..fd7             win0..win7
  in0..in7 ---/\/\---+--> input array ------> maximum extractor ------> 8 winner latches --+
                     |    (8 slices, output      (loads on vc,           (current race,    |
                     |     path, reference)       followers to f)         lockout, freeze) |
                     |        ^   ^  vbo                                        ^          |
                     |        |   +-------------------+                rst, hold|          |
                     |        | vr, tail bias         |                         |          |
                     |     bias and vr <-- iref       |            switch drivers <--------+
                     |                                |              ^    az ref trk boost |
                     +--> 8:1 selector --> Miller follower --> out   |    lrst frz         |
                                ^                                    |                     |
                                +------------- park -----------------+                     |
                                                                     |                     |
                              clk, rst_n --> conversion control (saawta_ctrl.sv) <---------+
                                                 --> code_q[2:0], valid_q, done, code[2:0], valid
```

## Results

Every figure below comes from one whole CI run of commit f15873f on a fresh clone (`.ci/run` with
an empty HOME, 29 minutes 22 seconds on 8 cores, of which `make demo` and the tests took about a
minute): `signoff run signoff/saawta.toml` and `signoff run signoff/wta_array.toml` both ended
SIGNOFF PASS. The input array is simulated from its extracted layout (Magic, capacitance only) in
every bench, and the other blocks from their schematics. Each bench runs at the four corners of
the limits file with the conversion control as RTL in ngspice's d_cosim, and the mismatch rows
take 40 fixed seeds at each corner. The worst corner is named.

| Row | Limit | Result (extracted array) | Worst at | Bench run |
|---|---|---|---|---|
| function_typical | each of 8 channels wins | 8 of 8 | tt | `function` |
| function_corners | each of 8 channels wins | 8 of 8 at every corner | all | `function` |
| supply_current | at most 600 uA at tt | 461 uA (409 to 531 uA at the other corners) | tt | `function` |
| decision_time | at most 25 ns | 20.8 ns (18.2 to 19.8 ns at the other corners) | ff_hot | `decision` |
| hundred_cycles | 100 of 100 | 100 at every corner | all | `sequence` |
| offset_sigma_ch0..7 | at most 2 mV (stretch 1 mV) | 1.10 mV (stretch missed on channels 2, 3 and 6 at ss_hot and on channel 6 at ff_hot) | ss_hot | `mismatch`, 40 seeds |
| copy_error | at most 15 mV in every seed | 8.4 mV, every one of 160 seed-runs decided | ss_cold | `mismatch`, 40 seeds |
| phase_margin | at least 50 deg, worst of the extractor and the output follower | 60.2 deg, set by the extractor (62.4 deg at tt); follower 62.7 deg or more | ff_hot | `loop` |
| startup | first or second conversion right | first, code and out within 3.5 mV, from a discharged macro with `rst_n` released 2 us after the supply | all | `startup` |
| model_agreement | at most 15 % | 6.1 % (3.4 to 4.5 % at the other corners) | ss_cold | `model` |
| decision_time_model | at most 25 ns | 20.3 ns (17.7 to 19.0 ns at the other corners) | ff_hot | `model` |
| logic_bench | 0 failures | 0 of 121 checks failed | one run | `logic` (Icarus) |
| reset_test | 0 unknown outputs | 0 | one run | `reset` (Icarus) |
| route_violations | 0 | 0 | one run | `flow` (OpenROAD, sky130hd) |
| slack | at least 0 ns with a 5 % derate | 0.197 ns (hold, fast corner) | one run | `flow` |
| close_rival (own row) | both orders right | 2 of 2 at every corner | all | `rivals` |
| near_rival (own row) | both orders right | 2 of 2 at every corner | all | `rivals` |
| crowd_rival (own row) | winner 9 mV over seven rivals at 0.8 and 1.2 V | 2 of 2 at every corner | all | `rivals` |
| near_rival_mismatch (own row) | both orders right in every seed | 40 of 40 seeds at ss_cold and at ff_hot; smallest race gap 3.5 ns | ff_hot | `rivals_mismatch`, 40 seeds |
| crowd_mismatch (own row) | winner 9 mV over seven rivals in every seed | 40 of 40 seeds at ss_cold and at ff_hot | both | `rivals_mismatch`, 40 seeds |
| compare_headroom (own row) | every signal-path device saturated, at least 0 mV | 23 mV (tail at the latch release, rivals at 0.8 V) | ss_cold | `headroom` |
| offset_pair_I_J (own rows) | mean and 3 sigma within 9 mV | within 5.04 mV | ss_hot | `mismatch`, 40 seeds |
| tail_bias_move (own row) | at most 3 mV from the latch release to freeze | 1.4 mV | ss_cold | `decision` |
| slow_clock (own row) | both codes right at 16 MHz | 2 of 2 at every corner | all | `slow_clock` |
| out_hold (own row) | within 15 mV from done to the next decision | 2.3 mV; out settles 20.5 to 26.3 ns after valid | ff_hot | `hold` |
| first_copy (own row) | within 15 mV before the next sample phase, first conversion after a long reset | 1.0 mV (0.04 to 0.84 mV at the other corners) | ss_hot | `first_copy` |
| array_function (wta_array) | each of 8 channels wins | 8 of 8 at every corner; DRC and LVS clean | all | `array` |

Two inputs 2 mV apart at 1.2 V gave a valid code for one of them at every corner (`rivals`,
printed without a row). The offsets are ties at 1.2 V (0.8 V at ff_hot) with the six other inputs
20 mV lower, which is not their worst case (datasheet, Residual offset). The planted faults were
run in the same CI and signoff counts each one caught: the early `trk` fails `logic_bench` (12
failures), the integration capacitor at three times its value fails `decision_time_model` (22.8
to 27.0 ns, over 25 ns at two corners), the Miller capacitor at a tenth takes the output follower
to -0.4 to -11.2 deg and fails `phase_margin`, and the input device of one slice drawn with the
wrong finger count fails the array's LVS. The only open item among the rows is the stretch offset
(`signoff/pending`).

The short benches were also run once, outside CI, at the crossings of the ranges that the locked
corners leave out (`make crossings` on commit f15873f, extracted array, nominal devices): fast and
hot at 1.62 V, slow and cold with low resistors and capacitors, and fast and hot with high ones.
Every row of those benches holds there.

| Bench | ff_hot_1v62 | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|
| `function` (channels won, supply current) | 8, 499 uA | 8, 409 uA | 8, 530 uA |
| `startup` (first right conversion, code and out) | 1 | 1 | 1 |
| `first_copy` (first copy after a long reset) | 0.02 mV | 0.39 mV | 0.26 mV |
| `rivals` (close, near and crowd, 2 mV tie valid) | 2, 2, 2, yes | 2, 2, 2, yes | 2, 2, 2, yes |
| `hold` (out_hold) | 1.3 mV | 1.0 mV | 2.2 mV |
| `headroom` (compare_headroom) | 65 mV | 41 mV | 58 mV |
| `loop`, output follower | 62.5 deg | 72.5 deg | 79.8 deg |
| `loop`, extractor | 63.5 deg at 142 MHz | 63.1 deg at 182 MHz | 66.1 deg at 166 MHz |

The drawn array is 249 by 66 um (16,509 um2) and carries 1.57 pF of extracted wiring
capacitance. Its picture is `doc/wta_array_layout.png`.

![Input array layout](doc/wta_array_layout.png)

## Set-up

The project needs ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog 13, Magic, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with pytest, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. signoff runs the benches at the corners of `signoff/saawta.limits.toml` and judges
every row. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

    make demo     # one conversion sequence at tt: each channel's code and the supply current
    make check    # the tests, the layout, then signoff run on both configurations, then the pending list

`make sim BENCH=decision CORNER=ss_cold` runs one bench at one corner, `make benches`
rewrites the generated conversion benches from `tools/make_benches.py`, `make layout` draws the
input array into `build/layout/`, `make layout-plot` redraws `doc/wta_array_layout.png` from it,
`make crossings` runs the short benches at the crossings of the ranges that the locked
corners leave out (`benches/crossings.toml`), `make slow-clock` runs the eight-channel function
bench at 16 MHz (1 MS/s) at tt, ss_cold and ff_hot (`benches/slow_clock.toml`),
`make model-record` runs 10,000 conversions on the real-number model at each corner's
parameters, `make noise` estimates the input-referred noise at tt, and
`make datasheet DATASHEET_RUN=DIR` redraws the datasheet's tables and plots from a sign-off run
folder. The user guide is `doc/datasheet.rst`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `in0` ... `in7` | analog input | 0.8 to 1.2 V from a 5 kohm source, stable from tick 7 until `done` |
| `iref` | analog input | 10 uA sunk from the pin into the bias mirror |
| `out` | analog output | copy of the winning input, 1 pF load, valid from the decision until the next decision |
| `clk` | digital input | 16 to 160 MHz (1 to 10 MS/s), 16 ticks a conversion |
| `rst_n` | digital input | reset, active low; asserted asynchronously, released from a register on `clk` (the flow times its release like the other inputs); at power-up held low for at least 2 us after `vdd` and `iref` reach their levels |
| `code[2:0]`, `valid` | digital output | live winner code, `valid` high while exactly one latch is set |
| `code_q[2:0]`, `valid_q`, `done` | digital output | registered result, `valid_q` only for one set latch, `done` one clock wide at tick 1 |

The analog macro (`circuits/saawta.spice`) takes `az`, `ref`, `trk`, `boost`, `lrst`, `frz` and
`park` from the conversion control and returns `win0` ... `win7` to it. `park` is high in reset
and holds the follower's hold node, and so `out`, at 0.55 `vdd`.

## Conversion sequence

| Tick | Event |
|---|---|
| 0 | the latches reset, the selector opens and `out` holds, then `trk` opens |
| 1 | `az`, `ref` and `boost` close (sample phase); `done` pulses with the last result, so the inputs may change |
| 7 | `az` opens; the drivers open `ref` one gate delay later |
| 7.5 | `boost` opens and `trk` closes (compare phase) |
| 9 | the latch reset is released; each latch integrates its follower current, and the first to trip blocks the others |
| 14 | `freeze` holds the latches |
| 15 | `win[7:0]` is registered and encoded into `code_q`; `valid_q` is set only for a one-hot vector |

## Files

| Folder | Contents |
|---|---|
| `circuits/` | one block a file: `wta_slice`, `wta_array`, `wta_extractor`, `wta_latch`, `wta_follower`, `wta_bias`, `wta_drivers` and the macro `saawta` |
| `rtl/` | the conversion control `saawta_ctrl.sv` and its build fragment |
| `model/` | the real-number model `saawta_model.sv`, its typical parameters, its testbench and the long record |
| `benches/` | ngspice decks, the mismatch, rival and model command benches, the loop bench's script, the conversion control's wrapper for d_cosim (`ctrl_cosim.sv`, whose operating point is the reset state), the Icarus testbenches of the conversion control and its stock OpenROAD flow (`benches/flow/`) |
| `tools/` | the beta-mismatch tool and the generator of the conversion benches |
| `layout/` | the Magic script that draws the input array from the PDK's device generators |
| `tests/` | tests of the project's own measurements and tools, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the two configurations (`saawta.toml` for the macro, `wta_array.toml` for the drawn array), the copies of the locked limits and the pending list |
| `doc/` | the datasheet with its generated characteristics and plots, the design review table, the design notes and the layout picture, each with its generator |
