#!/bin/sh
# OpenROAD flow of the logic
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
mkdir -p "${SIGNOFF_DIR:-build/flow}"
work=$(cd "${SIGNOFF_DIR:-build/flow}" && pwd)
work_home="$work/orfs"
cores="${NUM_CORES:-2}"

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "$FLOW_HOME" ] || fail "FLOW_HOME is not set"
[ -n "$PDK_ROOT" ] || fail "PDK_ROOT is not set"

# Start from an empty work folder
# A changed config.mk alone reruns nothing in the flow, so every run begins from scratch.
rm -rf "$work_home" "$work/home" "$work/make.status"
mkdir -p "$work_home" "$work/home"

# Run the flow to the final DRC
# KLayout and Yosys write under HOME, which is empty in CI, and Yosys's abc hangs with a long TMPDIR.
echo "flow: ft_logic through ORFS on sky130hd in $work_home, $cores cores"
{
    status=0
    HOME="$work/home" TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk \
        WORK_HOME="$work_home" NUM_CORES="$cores" finish drc || status=$?
    echo "$status" > "$work/make.status"
} 2>&1 | tee "$work/make.log" | sed -u -n 's/^Running \(.*\), stage \(.*\)$/flow: \2 (\1)/p'
status=$(cat "$work/make.status" 2>/dev/null || echo missing)
if [ "$status" != 0 ]; then
    tail -n 30 "$work/make.log" >&2
    fail "make stopped with status $status, log in $work/make.log"
fi
echo "flow: make finished"

# Read the figures from the flow's reports
logs="$work_home/logs/sky130hd/ft_logic/base"
reports="$work_home/reports/sky130hd/ft_logic/base"
python3 - "$logs/6_report.json" "$logs/5_2_route.json" "$reports/6_drc_count.rpt" \
    "$reports/6_corner_slack.rpt" <<'PYTHON'
import json
import math
import sys

final_path, route_path, drc_path, corner_path = sys.argv[1:]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


def load(path):
    try:
        return json.loads(read_text(path))
    except ValueError as error:
        fail(f"cannot parse {path}: {error}")


def number(metrics, key, path):
    if key not in metrics:
        fail(f"{key} missing from {path}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} in {path} is not a number: {value!r}")
    return value


final = load(final_path)
route = load(route_path)

drc_text = read_text(drc_path).strip()
if not drc_text.isdigit():
    fail(f"{drc_path} holds no count: {drc_text!r}")
klayout_drc = int(drc_text)

# Print each corner's slack as progress
corner_lines = read_text(corner_path).split()
if len(corner_lines) != 6:
    fail(f"{corner_path} does not hold two corners: {corner_lines!r}")
for index in range(0, 6, 3):
    corner, setup_text, hold_text = corner_lines[index:index + 3]
    try:
        print(f"flow: {corner} corner, setup slack {float(setup_text):.3f} ns,"
              f" hold slack {float(hold_text):.3f} ns")
    except ValueError:
        fail(f"{corner_path} has no slack for {corner}")

setup = number(final, "finish__timing__setup__ws", final_path)
hold = number(final, "finish__timing__hold__ws", final_path)
area = number(final, "finish__design__instance__area__stdcell", final_path)
route_drc = number(route, "detailedroute__route__drc_errors", route_path)
electrical = {
    name: number(final, f"finish__timing__drv__{name}", final_path)
    for name in ("max_slew", "max_cap", "max_fanout")
}
print(f"flow: routing DRC errors {route_drc}, KLayout DRC items {klayout_drc}, "
      + ", ".join(f"{name} {value}" for name, value in electrical.items()))

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {int(route_drc + klayout_drc + sum(electrical.values()))}")
print(f"area_um2 = {area:.1f}")
PYTHON
