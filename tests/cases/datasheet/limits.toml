[[spec]]
name = "decision_time"
figure = "decision.decision_time"
max = 25
unit = "ns"

[[spec]]
name = "offset_pair_0_1"
figure = "mismatch.pair_0_1"
min = -9
max = 9
unit = "mV"
