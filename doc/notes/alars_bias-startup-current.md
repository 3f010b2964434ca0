# alars_bias: start-up pull-up current

The first start-up pull-up was a single PMOS of W = 0.42, L = 20 with its gate at ground.
It drew 1.6 uA at tt, half of the 3.5 uA that the bias took from vdda. Four such devices
are now placed in series, which gives 0.4 uA and a bias total of 2.3 uA (7.7 uW). Without
xs3 the bias stays at zero current on a supply ramp, and with it bias_startup reads 0.3 to
0.5 us at the three corners.

Run: the figures above come from `signoff sim` runs of the named benches on 2026-12-23, made while the block was designed.
