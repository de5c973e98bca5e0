#!/bin/bash
# usage: flow/run.sh OUT (default $SIGNOFF_DIR)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
[ -n "$out" ] || { echo "error: no output folder (argument or SIGNOFF_DIR)" >&2; exit 2; }
mkdir -p "$out"
out=$(cd "$out" && pwd)
: "${FLOW_HOME:?error: FLOW_HOME is not set}"
: "${PDK_ROOT:?error: PDK_ROOT is not set}"
for tool in make yosys openroad python3; do
    command -v $tool >/dev/null || { echo "error: $tool not found on PATH" >&2; exit 2; }
done

variant=rolid
logs=$out/logs/ihp-sg13g2/rolid_decoder/$variant
results=$out/results/ihp-sg13g2/rolid_decoder/$variant

# The stock flow's make does not follow changes of config.mk or of this folder's Tcl files, so
# an earlier run of the variant is cleared.
for folder in logs objects reports results; do
    rm -rf "$out/$folder/ihp-sg13g2/rolid_decoder/$variant"
done

# stock flow through detailed routing, final database and extraction
# A make that called this script (make -j test) would hand the stock flow its job server
# through MAKEFLAGS, and the flow's own rules then raced (no rule for 2_1_floorplan.sdc).
unset MAKEFLAGS MFLAGS MAKELEVEL
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" ROLID_ROOT="$root" \
        WORK_HOME="$out" FLOW_VARIANT=$variant NUM_CORES=2 "$logs/6_report.log" \
        >"$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    echo "error: the stock flow failed (log in $out/flow.log)" >&2
    exit 1
fi
echo "flow: $(( $(date +%s) - start )) s"

# sign-off timing, slow and fast Liberty
if ! ROLID_ROOT="$root" ROLID_RESULTS="$results" \
        openroad -no_init -no_splash -exit "$root/flow/sta.tcl" >"$out/sta.log" 2>&1; then
    tail -n 40 "$out/sta.log" >&2
    echo "error: timing failed (log in $out/sta.log)" >&2
    exit 1
fi

python3 "$root/flow/figures.py" --route "$logs/5_2_route.log" --sta "$out/sta.log"
