#!/bin/sh
# ==============================================================================
# build_cosim.sh: d_cosim library of the PI filter
# ==============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"

rm -rf "$out"
mkdir -p "$out"
cd "$out"

# vlnggen names the library after the first source ending in .v, so the top
# is linked under that name and -sv keeps it SystemVerilog. vlnggen exits 0
# even when the build fails, so the library itself is checked.
ln -s "$root/rtl/pi_cosim.sv" pi_cosim.v
ngspice vlnggen -- -sv --top-module pi_cosim pi_cosim.v "$root/rtl/pi_filter.sv" \
    > vlnggen.log 2>&1 || true

if [ ! -f pi_cosim.so ]; then
    tail -20 vlnggen.log >&2
    echo "build_cosim: no library built, see $out/vlnggen.log" >&2
    exit 1
fi

# The deck wiring assumes exactly one 32-bit input and one 18-bit output.
ports=$(grep -h VL_DATA pi_cosim_obj_dir/inputs.h pi_cosim_obj_dir/outputs.h pi_cosim_obj_dir/inouts.h | tr '\n' ' ')
if [ "$ports" != "VL_DATA(,inputs,31,0) VL_DATA(,outputs,17,0) " ]; then
    echo "build_cosim: unexpected ports: $ports" >&2
    exit 1
fi

echo "build_cosim: $out/pi_cosim.so"
