#!/bin/sh
# ==============================================================================
# build_cosim.sh: d_cosim libraries of the PI filter
# ==============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
rtl="$root/rtl"

rm -rf "$out"
mkdir -p "$out"
cd "$out"

# ------------------------------------------------------------------------------
# One library
# ------------------------------------------------------------------------------
# vlnggen names the library after the first source ending in .v, so the top
# is linked under that name and -sv keeps it SystemVerilog. vlnggen exits 0
# even when the build fails, so the library itself is checked, and the deck
# wiring assumes exactly one 32-bit input and one 24-bit output.
build() {
    name=$1
    dither=$2
    ln -s "$rtl/pi_cosim.sv" "$name.v"
    ngspice vlnggen -- -sv --top-module pi_cosim -GDither="$dither" \
        "$rtl/khuren_pkg.sv" "$name.v" "$rtl/reset_sync.sv" "$rtl/lfsr.sv" "$rtl/pi_filter.sv" \
        > "$name.log" 2>&1 || true

    if [ ! -f "$name.so" ]; then
        tail -20 "$name.log" >&2
        echo "build_cosim: no library built, see $out/$name.log" >&2
        exit 1
    fi

    ports=$(grep -h VL_DATA "${name}_obj_dir/inputs.h" "${name}_obj_dir/outputs.h" "${name}_obj_dir/inouts.h" | tr '\n' ' ')
    if [ "$ports" != "VL_DATA(,inputs,31,0) VL_DATA(,outputs,23,0) " ]; then
        echo "build_cosim: unexpected ports of $name: $ports" >&2
        exit 1
    fi

    echo "build_cosim: $out/$name.so"
}

# ------------------------------------------------------------------------------
# With and without dither
# ------------------------------------------------------------------------------

build pi_cosim 1
build pi_cosim_nodither 0
