// saawta model parameters for the tests, with a park level

`include "params_known.svh"

localparam real park_level_v = 0.99;
