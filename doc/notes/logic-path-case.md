# Logic path lost its capitals

ngspice lowers the case of a d_cosim model's `sim_args`. The whole-circuit decks named the compiled logic by its absolute path, so in a clone under `/tmp/ci.J6Ia` Icarus was asked for `/tmp/ci.j6ia/.../blume_cosim.vvp`, found no file, and every whole-circuit run waited for the logic without end.

Each run folder now gets its own copy of the compiled logic before its runs start, and the decks name it `./blume_cosim.vvp`, which has no capitals and resolves in the folder that ngspice runs in. A test checks that the model line is unchanged by lowering its case and that the folder holds the copy.
