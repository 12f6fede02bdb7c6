#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
figures=$work/figures.txt

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

flow=(make -f "$FLOW_HOME/Makefile" -C "$root"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4)

fail() {
    echo "flow/run.sh: $1" >&2
    exit 1
}

# CLEAN RUN
rm -rf "$work"
mkdir -p "$work"

# FLOW
"${flow[@]}" > "$work/flow.log" 2>&1 || fail "flow failed, see $work/flow.log"

# FIGURES
FIGURES_FILE=$figures "${flow[@]}" run RUN_SCRIPT="$root/flow/figures.tcl" \
    > "$work/figures.log" 2>&1 || fail "final timing failed, see $work/figures.log"
[[ -s $figures ]] || fail "no figures in $figures"

# Take each figure from exactly one well-formed line, or stop.
figure() {
    local matches
    matches=$(grep -E "^$1 = $2\$" "$figures" || true)
    [[ -n $matches && $(wc -l <<< "$matches") -eq 1 ]] || fail "no single value for $1 in $figures"
    echo "${matches#* = }"
}
setup=$(figure setup_slack_ns '-?[0-9]+\.[0-9]+')
hold=$(figure hold_slack_ns '-?[0-9]+\.[0-9]+')
violations=$(figure violations '[0-9]+')

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
