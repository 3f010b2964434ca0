# Controller flow: a constraint the timer could not apply left cmp untimed

The flow bench was checked with a constraint appended to the controller's SDC that
names a clock that does not exist (`set_input_delay -clock nosuchclock 1 [get_ports cmp]`).
The flow ran to the end and the bench printed positive slacks with exit status 0.
OpenSTA and OpenROAD report an unknown clock only as warning STA-0138. The delay was
still set, without a clock, and it replaced both of the comparator's delays on cmp, so
no path from cmp was timed at either corner.

Fix: scripts/flow_alars_sar_ctrl.py fails when a timing session of the bench prints any
tool warning or error. It also reads the output of `check_setup`, in which only comp_clk
may appear, as a port without an output delay and as an unconstrained endpoint. That
port carries the generated clock comp_clk. With the constraint appended, the bench now
stops at the first corner and prints the warning. With the committed SDC the sessions are
clean.
