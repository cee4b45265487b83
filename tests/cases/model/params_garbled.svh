// saawta model parameters for the tests, round numbers

localparam real residual_offset_sigma_v = 0.002;
localparam real race_delay_0v8_ns = 8;
localparam real race_delay_1v2_ns = 4;
localparam real race_charge_0v8_ns = 2;
localparam real race_charge_1v2_ns = 1;
localparam real trip_share = 0.3;
localparam real share_voltage_v = 0.005;
localparam real latch_delay_ns = half;
localparam real copy_offset_v = 0.001;
localparam real copy_slew_rate_v_per_ns = 0.02;
localparam real copy_time_constant_ns = 4;
localparam real supply_current_sample_a = 0.0006;
localparam real supply_current_compare_a = 0.0003;
