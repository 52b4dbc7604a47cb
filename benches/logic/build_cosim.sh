#!/usr/bin/env bash
# elk_demux cosim build
set -euo pipefail

root=$(pwd)
out=build/logic
library=$out/elk_cosim.so

for source in rtl/elk_demux.sv benches/logic/elk_cosim.v benches/logic/elk_demux_bench.sv benches/logic/elk_patterns.svh; do
  [ -f "$source" ] || { echo "build_cosim: $source not found, run from the project root" >&2; exit 1; }
done

# Remove the last build
# vlnggen ends with status 0 even when Verilator or g++ fails, so the only
# proof of success is a fresh library.
echo "build_cosim: cleaning $out"
mkdir -p "$out"
rm -rf "$library" "$out/elk_cosim_obj_dir" "$out/vlnggen.log"

# Compile with Verilator through ngspice
echo "build_cosim: running vlnggen"
cd "$out"
ngspice -- vlnggen -I"$root/benches/logic" \
  "$root/benches/logic/elk_cosim.v" \
  "$root/benches/logic/elk_demux_bench.sv" \
  "$root/rtl/elk_demux.sv" > vlnggen.log 2>&1 || true
cd "$root"

# Check the library and its port order
# d_cosim takes the ports in the order of the generated headers, so anything
# but one 10-bit input and the two code halves, high first, is an error.
objects=$out/elk_cosim_obj_dir
if [ ! -s "$library" ] || grep -q -E '%(Error|Warning)' "$out/vlnggen.log"; then
  cat "$out/vlnggen.log" >&2
  rm -f "$library"
  echo "build_cosim: FAILED, no library at $library" >&2
  exit 1
fi
inputs=$(grep VL_DATA "$objects/inputs.h" | tr -d ' ')
outputs=$(grep VL_DATA "$objects/outputs.h" | tr -d ' ' | paste -sd' ')
if [ "$inputs" != "VL_DATA(16,stimulus,9,0)" ] || [ "$outputs" != "VL_DATA(,code_high,19,0) VL_DATA(,code_low,19,0)" ]; then
  echo "build_cosim: FAILED, unexpected ports: inputs $inputs, outputs $outputs" >&2
  rm -f "$library"
  exit 1
fi
echo "build_cosim: ports stimulus[9:0], code_high[19:0], code_low[19:0]"
echo "build_cosim: wrote $library"
