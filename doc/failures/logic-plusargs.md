# logic: plusargs hang the co-simulated filter

The per-run values of the loop deck (Kp, Ki and the preset) were first meant to reach the Verilated filter as plusargs through the sim_args parameter of d_cosim. d_cosim fills sim_argc and sim_argv, but the Verilator shim of ngspice 45 (scripts/src/verilator_shim.cpp) never passes them to the model. Its VerilatedContext is also a local that is destroyed at the end of Cosim_setup. A model that calls `$test$plusargs` or `$value$plusargs` then hangs ngspice, which never finishes the run, with or without sim_args on the .model line.

The values are now extra input bits tied to constant d_pullup and d_pulldown nodes. The shim sets input bits with an int shift, and a test with a 40-bit input vector hung ngspice while the same test at 32 bits ran, so one vector holds at most 32 bits. The 20 spare bits of the one 32-bit input carry a 7-bit preset code, Kp as unsigned 4.3 and Ki as unsigned 0.6. The RTL must not use plusargs or any other call that reaches the Verilator context.
