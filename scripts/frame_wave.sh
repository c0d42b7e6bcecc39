#!/usr/bin/env bash
# Saved-node rerun of the -30 dBm own-address frame at tt for the datasheet's plot: the deck that
# signoff wrote in a run folder (RUN/spec/frame/tt_addr_165_pin_dbm_-30/run.sp, with its own copy
# of the logic for d_cosim), run again in OUT with THR saved too and the nodes written by wrdata.
#   bash scripts/frame_wave.sh RUN OUT      e.g. build/signoff/nunok build/datasheet/frame
# Writes OUT/frame_wave.txt (time, RFIN, ENV, THR, CMP, WAKE) and OUT/source.txt (which deck).
# About 15 CPU-minutes (one frame on the extracted core). Exits non-zero on any failure.
set -euo pipefail
run=$(realpath "$1"); out=$(realpath -m "$2")
src=$run/spec/frame/tt_addr_165_pin_dbm_-30
[ -f "$src/run.sp" ] || { echo "frame_wave: no $src/run.sp (run signoff first)" >&2; exit 1; }
[ -f "$run/spice/.spiceinit" ] || { echo "frame_wave: no $run/spice/.spiceinit" >&2; exit 1; }
rm -rf "$out"; mkdir -p "$out"
cp "$src"/* "$out"/
grep -q '^save v(rfin) v(xafe.env)' "$out/run.sp" || { echo "frame_wave: the deck's save line is not the one expected" >&2; exit 1; }
sed -i -e 's/^save v(rfin) v(xafe.env)/save v(xafe.thr) v(rfin) v(xafe.env)/' \
       -e 's/^tran 5n 40u$/tran 5n 40u\nwrdata frame_wave.txt v(rfin) v(xafe.env) v(xafe.thr) v(cmpb) v(wake)/' "$out/run.sp"
grep -q '^wrdata frame_wave.txt' "$out/run.sp" || { echo "frame_wave: the deck's tran line is not the one expected" >&2; exit 1; }
echo "rerun of $src/run.sp with THR saved" > "$out/source.txt"
(cd "$out" && SPICE_USERINIT_DIR="$run/spice" ngspice -b run.sp > run.log 2>&1) || { echo "frame_wave: ngspice failed, see $out/run.log" >&2; exit 1; }
[ -s "$out/frame_wave.txt" ] || { echo "frame_wave: no frame_wave.txt" >&2; exit 1; }
grep '^wake = ' "$out/run.log" || true
