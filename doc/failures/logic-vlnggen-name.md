# logic: vlnggen builds an unnamed library from .sv sources

`ngspice vlnggen` takes the library name from the first argument ending in .v. With only .sv sources it produced a file named `.so` and a folder `_obj_dir`, and it still exited with status 0.

scripts/build_cosim.sh now links rtl/pi_cosim.sv as pi_cosim.v in build/cosim/ and passes `-sv` to Verilator, which gives pi_cosim.so. The script checks that the library exists and that the generated port list is exactly one 32-bit input and one 24-bit output, because vlnggen reports no failure of its own. The library without dither (pi_cosim_nodither.so) is linked as pi_cosim_nodither.v and built with -GDither=0.
