#!/usr/bin/env bash
# Build the Crevo d_cosim library
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 OUTPUT_DIR PARAMS_FILE" >&2
  exit 2
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "$1")
params=$(realpath -m "$2")
rtl=$root/rtl

# Refuse to build inside the sources
case "$out/" in
  "$root"/build/*) ;;
  "$root"/*)
    echo "build_cosim: $out is inside the source tree, use a run folder or build/" >&2
    exit 2 ;;
esac
if [ ! -f "$params" ]; then
  echo "build_cosim: no params file $params" >&2
  exit 2
fi
mkdir -p "$out"

# Find the shim sources that ngspice installs beside vlnggen
ngspice_bin=$(command -v ngspice)
shim_src=$(cd "$(dirname "$ngspice_bin")/.." && pwd)/share/ngspice/scripts/src
if [ ! -f "$shim_src/verilator_shim.cpp" ]; then
  echo "build_cosim: no verilator_shim.cpp under $shim_src" >&2
  exit 1
fi

# Build in a subfolder to keep the run's own .spiceinit
work=$out/crevo_cosim_build
echo "build_cosim: building in $work"
rm -rf "$work" "$out/crevo_cosim.so"
mkdir -p "$work"
cd "$work"

# Patch a private copy of the shim. The stock one sets and tests port bits
# with (1 << n) on an int, which is wrong above bit 30, and the input vector
# has 73 bits, which Verilator keeps as an array of 32-bit words and vlnggen
# lists with a fifth macro argument. Every bit access goes through two small
# helpers that handle both, and the macros take the extra argument. The stock shim also
# frees the Verilator context when Cosim_setup returns.
mkdir shim
ln -s "$shim_src/ngspice" shim/ngspice
cp "$shim_src/verilator_main.cpp" shim/
cat > shim/port_bits.h <<'HELPERS'
template <typename T> static inline void set_port_bit(T &port, int bit, bool on) {
  if (on) port |= (T(1) << bit); else port &= ~(T(1) << bit);
}
template <std::size_t N> static inline void set_port_bit(VlWide<N> &port, int bit, bool on) {
  if (on) port[bit >> 5] |= 1u << (bit & 31); else port[bit >> 5] &= ~(1u << (bit & 31));
}
template <typename T> static inline bool port_bit(const T &port, int bit) {
  return (port >> bit) & 1;
}
template <std::size_t N> static inline bool port_bit(const VlWide<N> &port, int bit) {
  return (port[bit >> 5] >> (bit & 31)) & 1u;
}
HELPERS
sed -e 's/#include "Vlng.h"/#include "Vlng.h"\n#include "port_bits.h"/' \
    -e 's/#define VL_DATA(size, name, msb, lsb)/#define VL_DATA(size, name, msb, lsb, ...)/' \
    -e 's/topp->name = val ? 1 : 0;/set_port_bit(topp->name, 0, val);/' \
    -e 's/topp->name |= (1 << (msb - index));/set_port_bit(topp->name, msb - index, true);/' \
    -e 's/topp->name | (1 << (msb - index));/set_port_bit(topp->name, msb - index, true);/' \
    -e 's/topp->name &= ~(1 << (msb - index));/set_port_bit(topp->name, msb - index, false);/' \
    -e 's/if (topp->name & (1 << i))/if (port_bit(topp->name, i))/' \
    -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
    "$shim_src/verilator_shim.cpp" > shim/verilator_shim.cpp
if grep -q '(1 << \|unique_ptr<VerilatedContext>\|contextp.get()' shim/verilator_shim.cpp \
   || ! grep -q 'port_bits.h' shim/verilator_shim.cpp; then
  echo "build_cosim: the shim patch did not apply, check $shim_src/verilator_shim.cpp" >&2
  exit 1
fi

# Point vlnggen at the patched shim
echo "set sourcepath = ( $work/shim \$sourcepath )" > .spiceinit

# Stage the params and name the top file .v, which vlnggen needs to name the
# library (a .sv file gives a library called .so)
cp "$params" crevo_cosim_params.svh
ln -sfn "$rtl/crevo_cosim.sv" crevo_cosim.v

ngspice vlnggen -- --top-module crevo_cosim "+incdir+$work" -j 2 \
  crevo_cosim.v \
  "$rtl/crevo_core.sv" \
  "$rtl/phase_detector.sv" \
  "$rtl/loop_filter.sv" \
  "$rtl/gain_normaliser.sv" \
  "$rtl/sigma_delta.sv" \
  "$rtl/lock_detector.sv" \
  "$rtl/tdc_dither.sv" > build_cosim.log 2>&1 || true

# Check the result, because vlnggen exits 0 after a failed build
if [ ! -f crevo_cosim.so ] || ! grep -q 'VL_DATA([A-Z0-9]*,din,72,0[,)]' crevo_cosim_obj_dir/inputs.h \
   || ! grep -q 'VL_DATA(,dout,29,0)' crevo_cosim_obj_dir/outputs.h; then
  tail -30 build_cosim.log >&2
  echo "build_cosim: build failed, see $work/build_cosim.log" >&2
  exit 1
fi
cp crevo_cosim.so "$out/crevo_cosim.so"
echo "build_cosim: $out/crevo_cosim.so"
