#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# rtl/cosim/build.sh      d_cosim library of the phase generator
# ------------------------------------------------------------------------------

set -euo pipefail

rtl="$(cd "$(dirname "$0")/.." && pwd)/phase_gen.v"
out="${1:?usage: rtl/cosim/build.sh FOLDER}"

mkdir -p "$out"
cd "$out"
rm -rf phase_gen.so phase_gen_obj_dir

# vlnggen exits with 0 even when Verilator or the compiler fails, so the
# library is looked for afterwards.
ngspice vlnggen "$rtl" > vlnggen.log 2>&1 || true

if [ ! -f phase_gen.so ]; then
    tail -n 20 vlnggen.log >&2
    echo "build.sh: no phase_gen.so in $out, see vlnggen.log there" >&2
    exit 1
fi
echo "$out/phase_gen.so"
