# Building the cosimulation library with vlnggen

ngspice's `vlnggen` script names the library and the Verilator object folder after the first argument that ends in `.v`. Given only `.sv` files it wrote a library called `.so` into an object folder called `_obj_dir`, and ngspice still exited with status 0. The build therefore links the wrapper into `build/cosim` as `motnull_cosim.v`, passes `-sv` so that Verilator reads it as SystemVerilog, and then checks itself that `motnull_cosim.so` exists.

The script also copies the port declarations of the generated header into `inputs.h` and `outputs.h`, in Verilator's order, and d_cosim numbers its pins in that order. The build compares both files with the expected lists (`in_vec`, then `out_a`, `out_b`, `out_c`) and deletes the library when they differ.
