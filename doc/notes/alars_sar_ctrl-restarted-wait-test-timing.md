# alars_sar_ctrl: a test of the mux release counted cycles from the old start-up

The start-up wait now restarts at every rising edge of en, and pwr_on rises on the
edge that leaves idle. The first valid code therefore comes 75 cycles after en in every
case, against 67 after en and 73 after the release of reset before. With the RTL changed
and the testbench's two expected counts updated, `make logic-check` still gave one
failure: "mux not released late in the last calibration conversion". That test raises
en, waits a fixed 50 cycles and expects the last calibration conversion to have
released the mux. With the wait restarted, 50 cycles after en fall in the third
calibration conversion, where cal is still high.

Fix: the test waits 58 cycles, eight more, which lands in the last calibration
conversion after its release (from 54 to 63 cycles after en). With it the testbench
gives 132 checks and no failure. A copy of the RTL whose start-up count does not
restart fails 27 of them, among them the first hold after power-up at 6 cycles against 14.

Runs: `make logic-check` on the RTL as committed and on a copy with the start-up count's
clear removed, on 2026-12-24.
