#!/usr/bin/env bash
# NUNOK logic: the kit's stock OpenROAD flow (ORFS, ihp-sg13g2, sg13g2_stdcell) on rtl/nunok_logic.sv,
# then OpenSTA on the routed design at the slow and the fast Liberty (5 % derate, the flow's RCX
# parasitics), one corner a session. The command bench 'flow' of signoff/nunok.toml.
#
#   bash flow/run.sh            run folder $SIGNOFF_DIR, or build/flow when it is unset
#   FLOW_PNG=doc/layout_logic.png bash flow/run.sh    also copy the routed layout's picture there
#
# Prints, only when every step worked: route_violations, setup_slow_ns, hold_slow_ns, setup_fast_ns,
# hold_fast_ns, electrical_violations (slew, capacitance and fanout, both corners), std_cells (logic
# and clock-tree cells, no fill), die_w_um, die_h_um, and wall_s and cpu_s of this script.
# Any failure exits non-zero and prints no figure.
set -euo pipefail

start=$(date +%s.%N)
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
work=$run/orfs
cores=2                       # CI shares the machine: at most two
flow_timeout=1800             # seconds; a flow that takes longer fails

fail() { echo "flow: $*" >&2; exit 1; }

[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME ('${FLOW_HOME:-}') holds no ORFS Makefile"
for tool in make openroad yosys klayout timeout; do
  command -v "$tool" > /dev/null || fail "missing tool: $tool"
done

rm -rf "$work" "$run"/{flow.log,sta_slow.log,sta_fast.log,layout_logic.png,layout_png.py,layout_png.log,times.txt}
mkdir -p "$work"

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y) on Metal1 to Metal5, the top metals
# as the platform has them; global routing with a 0.3 layer adjustment (config.mk names both files).
cat > "$work/make_tracks.tcl" << 'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF
cat > "$work/fastroute.tcl" << 'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# ---------------------------------------------------------------- the stock flow
orfs=(make -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$root/flow/config.mk" "FLOW_HOME=$FLOW_HOME"
      "WORK_HOME=$work" "NUM_CORES=$cores")
if ! (cd "$work" && timeout "$flow_timeout" "${orfs[@]}" > "$run/flow.log" 2>&1); then
  tail -n 40 "$run/flow.log" >&2
  fail "the stock flow failed or timed out (log: $run/flow.log)"
fi

results=$work/results/ihp-sg13g2/nunok_logic/base
reports=$work/reports/ihp-sg13g2/nunok_logic/base
logs=$work/logs/ihp-sg13g2/nunok_logic/base
odb=$results/6_final.odb
spef=$results/6_final.spef
gds=$results/6_final.gds
for f in "$odb" "$spef" "$gds" "$logs/5_2_route.log" "$logs/5_2_route.json"; do
  [[ -s "$f" ]] || fail "missing or empty: $f"
done
[[ -e "$reports/5_route_drc.rpt" ]] || fail "missing: $reports/5_route_drc.rpt"

# ---------------------------------------------------------------- detailed-route violations
# The router's count after its last iteration, from its log (5_2_route.log) and from the stage's
# metrics (5_2_route.json); the two must agree, and a count above 0 must show in its report.
drt_log=$(grep -E '^\[INFO DRT-0199\] +Number of violations = [0-9]+\.?$' "$logs/5_2_route.log" | tail -n 1 |
          sed -E 's/.*= ([0-9]+)\.?$/\1/') || true
[[ "$drt_log" =~ ^[0-9]+$ ]] || fail "no final violation count in $logs/5_2_route.log"
drt_json=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
           "$logs/5_2_route.json") || fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"
[[ "$drt_json" == "$drt_log" ]] || fail "the router's log says $drt_log violations, its metrics $drt_json"
if (( drt_log > 0 )) && [[ ! -s "$reports/5_route_drc.rpt" ]]; then
  fail "$drt_log violations but an empty $reports/5_route_drc.rpt"
fi
drt_count=$drt_log

# ---------------------------------------------------------------- sign-off STA, one corner a session
platform_lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A lib=([slow]=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib
                [fast]=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib)
declare -A slack
for corner in slow fast; do
  log=$run/sta_$corner.log
  if ! FLOW_ODB=$odb FLOW_SPEF=$spef FLOW_SDC=$root/flow/constraint.sdc FLOW_LIB=${lib[$corner]} \
       timeout 600 openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "STA at the $corner corner failed (log: $log)"
  fi
  for kind in setup hold; do
    value=$(sed -nE "s/^sta: ${kind}_ns = (-?[0-9]+(\.[0-9]+)?)$/\1/p" "$log")
    [[ $(wc -l <<< "$value") == 1 && -n "$value" ]] || fail "no single ${kind} slack in $log"
    slack[${kind}_$corner]=$value
  done
  value=$(sed -nE 's/^sta: electrical_violations = ([0-9]+)$/\1/p' "$log")
  [[ -n "$value" ]] || fail "no electrical violation count in $log"
  electrical=$(( ${electrical:-0} + value ))
  cells=$(sed -nE 's/^sta: std_cells = ([0-9]+)$/\1/p' "$log")
  die_w=$(sed -nE 's/^sta: die_w_um = ([0-9.]+)$/\1/p' "$log")
  die_h=$(sed -nE 's/^sta: die_h_um = ([0-9.]+)$/\1/p' "$log")
  [[ -n "$cells" && -n "$die_w" && -n "$die_h" ]] || fail "no cell count or die size in $log"
done

# ---------------------------------------------------------------- picture of the routed layout
png=$run/layout_logic.png
cat > "$run/layout_png.py" << 'EOF'
# KLayout (-zz): the routed GDS with the platform's layer colours, to a small PNG. Shown: the cells'
# active and poly, the five routing metals and the grid's top metals; no text, no cell frames.
import os
import pya
view = pya.LayoutView()
view.load_layout(os.environ["FLOW_GDS"], 0)
view.load_layer_props(os.environ["FLOW_LYP"])
view.max_hier()
for key, value in [("background-color", "#ffffff"), ("grid-visible", "false"),
                   ("text-visible", "false"), ("cell-box-visible", "false")]:
    view.set_config(key, value)
keep = {name + ".drawing" for name in
        ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.name in keep
    view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
view.save_image(os.environ["FLOW_PNG_OUT"], 600, 600)
EOF
if ! FLOW_GDS=$gds FLOW_LYP=$FLOW_HOME/platforms/ihp-sg13g2/sg13g2.lyp FLOW_PNG_OUT=$png \
     timeout 300 klayout -zz -r "$run/layout_png.py" > "$run/layout_png.log" 2>&1 || [[ ! -s "$png" ]]; then
  cat "$run/layout_png.log" >&2
  fail "no picture of the routed layout"
fi
if [[ -n "${FLOW_PNG:-}" ]]; then
  [[ "$FLOW_PNG" == /* ]] || FLOW_PNG=$root/$FLOW_PNG
  cp "$png" "$FLOW_PNG"
fi

# ---------------------------------------------------------------- figures
end=$(date +%s.%N)
times > "$run/times.txt"       # the builtin in this shell: its children's user and system time
cpu=$(tail -n 1 "$run/times.txt" | awk '{ split($1, u, "m"); split($2, s, "m");
      printf "%.0f", u[1] * 60 + u[2] + s[1] * 60 + s[2] }')
echo "route_violations = $drt_count"
echo "setup_slow_ns = ${slack[setup_slow]}"
echo "hold_slow_ns = ${slack[hold_slow]}"
echo "setup_fast_ns = ${slack[setup_fast]}"
echo "hold_fast_ns = ${slack[hold_fast]}"
echo "electrical_violations = $electrical"
echo "std_cells = $cells"
echo "die_w_um = $die_w"
echo "die_h_um = $die_h"
echo "wall_s = $(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.0f", b - a }')"
echo "cpu_s = $cpu"
