#!/usr/bin/env bash
# Frame statistics of the behavioural model and the logic (tb/frames_tb.sv) in Verilator.
#
#   scripts/frames_run.sh PARAMS_FILE OUTDIR [extra plusargs]
#
# PARAMS_FILE: the model's parameters (`name value` lines, from the characterisation), passed as
#   +model_params=PARAMS_FILE; `-` runs the model on its committed defaults (no +model_params).
# OUTDIR: where Verilator builds and the run writes (default $SIGNOFF_DIR); never the source tree.
# Extra plusargs go to the bench: +n_own=N +n_other=N +seed=N +pin_dbm=N +model_seed=N ...
#
# Prints the bench's figures and comment lines (seed, model_seed, frames, frames_own,
# frames_other, missed_in_10000 or missed, false_in_100000 or false), then build_cpu_s, run_cpu_s
# and frames_per_cpu_s. Exits non-zero if the build or the run fails, or a figure line is missing:
# a check that cannot run fails, never passes.
# The model is model/nunok_afe_model.sv.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
fail() { echo "frames_run: $*" >&2; exit 1; }

[ $# -ge 1 ] || fail "usage: frames_run.sh PARAMS_FILE OUTDIR [extra plusargs]"
params=$1
out=${2:-${SIGNOFF_DIR:-}}
shift $(( $# >= 2 ? 2 : 1 ))
[ -n "$out" ] || fail "no OUTDIR given and SIGNOFF_DIR is not set"
out=$(realpath -m "$out")
case "$out/" in
  "$root/build/"*) ;;
  "$root/"*) fail "OUTDIR $out is inside the source tree (use build/ or \$SIGNOFF_DIR)" ;;
esac
mkdir -p "$out"

plusargs=()
if [ "$params" != "-" ]; then
  [ -r "$params" ] || fail "cannot read the parameter file '$params'"
  plusargs+=("+model_params=$(cd "$(dirname "$params")" && pwd)/$(basename "$params")")
fi
plusargs+=("$@")

model=$root/model/nunok_afe_model.sv
srcs=("$root/rtl/nunok_logic.sv" "$model" "$root/tb/frames_tb.sv")
for f in "${srcs[@]}"; do [ -r "$f" ] || fail "missing source $f"; done
echo "# model: $model"

# Verilator's build: at most 2 jobs (-j 2 covers its own steps and make; the caller's make flags are
# dropped so a jobserver cannot widen it). -O2 for the C++ (Verilator's default is -Os): about half
# the run time. No -march=native. --no-sched-zero-delay: the bench never waits #0.
obj="$out/frames_obj"
rm -rf "$obj"
TIMEFORMAT='%3U %3S'
build_ok=0
{ time env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    verilator --binary --timing -O3 -j 2 --no-sched-zero-delay -Wno-fatal \
      -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2" \
      --Mdir "$obj" --top-module frames_tb -o frames_tb "${srcs[@]}" \
      > "$out/frames_build.log" 2>&1 && build_ok=1; } 2> "$out/frames_build.time"
if [ "$build_ok" != 1 ] || [ ! -x "$obj/frames_tb" ]; then
  tail -n 30 "$out/frames_build.log" >&2
  fail "the Verilator build failed (log: $out/frames_build.log)"
fi
nwarn=$(grep -c '^%Warning' "$out/frames_build.log" || true)
[ "$nwarn" = 0 ] || echo "# Verilator warnings: $nwarn (see $out/frames_build.log)"

run_rc=0
{ time "$obj/frames_tb" "${plusargs[@]}" > "$out/frames.out" 2> "$out/frames.err" || run_rc=$?; } \
  2> "$out/frames_run.time"
grep -v '^- ' "$out/frames.out" || true
if [ "$run_rc" != 0 ]; then
  cat "$out/frames.err" >&2
  fail "the run failed (exit $run_rc)"
fi

# Every figure must be there, once, as a number.
fig() { # NAME -> its value, or fail
  local v n
  n=$(grep -c "^$1 = " "$out/frames.out" || true)
  [ "$n" = 1 ] || fail "figure '$1' printed $n times, not once"
  v=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$out/frames.out")
  [ -n "$v" ] || fail "figure '$1' is not a count"
  echo "$v"
}
fig seed > /dev/null
fig model_seed > /dev/null
frames=$(fig frames)
own=$(fig frames_own)
other=$(fig frames_other)
[ "$frames" = $(( own + other )) ] || fail "frames $frames != frames_own $own + frames_other $other"
if [ "$own" = 10000 ]; then fig missed_in_10000 > /dev/null; else fig missed > /dev/null; fi
if [ "$other" = 100000 ]; then fig false_in_100000 > /dev/null; else fig false > /dev/null; fi

cpu() { awk '{ printf "%.2f", $1 + $2 }' "$1"; }
build_cpu=$(cpu "$out/frames_build.time")
run_cpu=$(cpu "$out/frames_run.time")
echo "build_cpu_s = $build_cpu"
echo "run_cpu_s = $run_cpu"
awk -v f="$frames" -v c="$run_cpu" 'BEGIN { if (c > 0) printf "frames_per_cpu_s = %.0f\n", f / c;
  else print "frames_per_cpu_s = 0" }'
