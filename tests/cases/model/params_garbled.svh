// saawta model parameters for the tests, round numbers

localparam real residual_offset_sigma_v = 0.002;
localparam real follower_current_0v8_a = 1.6e-05;
localparam real follower_current_1v2_a = 1.8e-05;
localparam real floor_current_a = 3e-06;
localparam real trip_charge_fc = 60;
localparam real share_voltage_v = 0.003;
localparam real settling_time_constant_ns = 40;
localparam real latch_delay_ns = half;
localparam real lockout_delay_ns = 0.8;
localparam real copy_offset_v = 0.001;
localparam real copy_slew_rate_v_per_ns = 0.02;
localparam real copy_time_constant_ns = 4;
localparam real supply_current_sample_a = 0.0006;
localparam real supply_current_compare_a = 0.0003;
