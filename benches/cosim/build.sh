#!/bin/bash
# Build the ensclk_ctrl co-simulation image
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 3 ]; then
    echo "usage: $0 OUTPUT_FOLDER [PRESETS_FILE [settle]]" >&2
    exit 2
fi

# Pick the transistor-loop image or the one with the behavioural oscillator
subckt=ensclk_ctrl_cosim
defines=()
if [ "${3:-}" = settle ]; then
    subckt=ensclk_settle_cosim
    defines=(-DDIVIDER_MODEL)
elif [ $# -eq 3 ]; then
    echo "$0: the third argument can only be settle" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# Take the presets, or none for the RTL defaults
if [ $# -ge 2 ] && [ -n "$2" ]; then
    presets=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
    [ "$presets" = "$out/presets.vh" ] || cp "$presets" "$out/presets.vh"
else
    : > "$out/presets.vh"
fi

# Compile in the output folder so that its presets.vh is the one included
echo "compiling ensclk_cosim into $out/ensclk_cosim.vvp"
cd "$out"
iverilog -g2012 -Wall -Wno-timescale "${defines[@]}" -I "$out" -s ensclk_cosim -o "$out/ensclk_cosim.vvp" \
    "$here/ensclk_cosim.sv" "$here/ensclk_divider_model.sv" "$root"/rtl/*.sv

# Point the subcircuit at this image
sed "s|sim_args=\[\"ensclk_cosim.vvp\"\]|sim_args=[\"$out/ensclk_cosim.vvp\"]|" \
    "$here/$subckt.spice" > "$out/$subckt.spice"
grep -q "sim_args=\[\"$out/ensclk_cosim.vvp\"\]" "$out/$subckt.spice"
echo "wrote $out/$subckt.spice"
