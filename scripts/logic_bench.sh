#!/usr/bin/env bash
# Command bench `logic`: the logic's RTL around the behavioural model of the analog core at its
# committed parameters (no +model_params), in Icarus:
#   tb/logic_tb.sv  the self-checking bench (random frames, back-to-back frames, EN falling
#                   mid-frame, TEST on and off, the second review's cases around the model, the
#                   spec's limits with CMP from the bench), fixed seeds;
#   tb/reset_tb.sv  the reset test from an unknown state (TEST low and TEST high).
# Builds in $SIGNOFF_DIR (or a temporary folder) and prints the rows' figures:
#   failures = N         failed checks of both benches (logic_bench)
#   unknown_outputs = N  X or Z seen on an output at a clock edge in the reset test (logic_reset)
# Exits non-zero if a build or a run fails, or a bench did not print its count: a check that
# cannot run fails, never a pass, a zero or a silent skip.
set -euo pipefail
dir=${SIGNOFF_DIR:-$(mktemp -d)}
seed=1        # the frames' randomness in logic_tb
model_seed=1  # the model's noise (its default)
common=(rtl/nunok_logic.sv model/nunok_afe_model.sv)
iverilog -g2012 -Wall -o "$dir/logic_tb.vvp" "${common[@]}" tb/logic_tb.sv
iverilog -g2012 -Wall -o "$dir/reset_tb.vvp" "${common[@]}" tb/reset_tb.sv
start=$(date +%s)
vvp -n "$dir/logic_tb.vvp" +seed=$seed +model_seed=$model_seed > "$dir/logic_tb.out"
vvp -n "$dir/reset_tb.vvp" +model_seed=$model_seed > "$dir/reset_tb.out"
echo "logic_bench: both benches ran in $(( $(date +%s) - start )) s"

# The one count a bench printed (its last line of that name); empty when missing.
count() { sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1; }
bench_failures=$(count failures "$dir/logic_tb.out")
reset_failures=$(count failures "$dir/reset_tb.out")
unknown=$(count unknown_outputs "$dir/reset_tb.out")
# Show what each bench said, without its own count lines (the totals follow).
cat "$dir/logic_tb.out" "$dir/reset_tb.out" | grep -v -e '^failures = ' -e '^unknown_outputs = ' || true
if [ -z "$bench_failures" ] || [ -z "$reset_failures" ] || [ -z "$unknown" ]; then
  echo "logic_bench: a bench did not print its count (logic_tb failures '$bench_failures'," \
       "reset_tb failures '$reset_failures', unknown_outputs '$unknown')" >&2
  exit 1
fi
echo "logic_bench: logic_tb failed checks $bench_failures, reset_tb failed checks $reset_failures"
echo "failures = $(( bench_failures + reset_failures ))"
echo "unknown_outputs = $unknown"
