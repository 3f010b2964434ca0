# Controller d_cosim library built under a hidden name

The first `ngspice vlnggen` build of the controller wrapper finished without an error
but left no `alars_sar_ctrl_cosim.so`, and d_cosim could not load the library. The
script had written a file named `.so` next to an object directory named `_obj_dir`.

vlnggen takes the library name from the first argument that ends in `.v`. Both
controller sources end in `.sv`, so the name came out empty. The Makefile target
`cosim` now links the wrapper into build/cosim as `alars_sar_ctrl_cosim.v` and passes
that link, which Verilator still reads as SystemVerilog. `make cosim-smoke` loads the
library and converts from reset release.
