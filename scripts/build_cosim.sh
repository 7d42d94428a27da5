#!/bin/sh
# Build bh_seq for ngspice d_cosim (Icarus)

set -eu

out=${1:-build/cosim}
root=$(cd "$(dirname "$0")/.." && pwd)
libdir=${NGSPICE_LIBDIR:-/usr/local/lib/ngspice}
kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# Check the tools
missing=0
for tool in iverilog ngspice; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "build_cosim: $tool not found on PATH" >&2
        missing=1
    fi
done
for file in "$libdir/ivlng.so" "$libdir/ivlng.vpi" "$libdir/libvvp.so"; do
    if [ ! -f "$file" ]; then
        echo "build_cosim: $file not found (set NGSPICE_LIBDIR to ngspice's library folder)" >&2
        missing=1
    fi
done
for file in "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"; do
    if [ ! -f "$file" ]; then
        echo "build_cosim: $file not found (set PDK_ROOT to the kit's folder)" >&2
        missing=1
    fi
done
if [ "$missing" -ne 0 ]; then
    echo "build_cosim: failed, a tool is missing" >&2
    exit 1
fi

# Compile the wrapper and the sequencer with the kit's model of its clock gate
mkdir -p "$out"
echo "build_cosim: iverilog -> $out/bh_seq_cosim.vvp"
iverilog -g2012 -s bh_seq_cosim -o "$out/bh_seq_cosim.vvp" \
    "$root/rtl/bh_seq.sv" "$root/rtl/bh_seq_cosim.sv" \
    -DFUNCTIONAL -DUNIT_DELAY= "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"
echo "build_cosim: done"
