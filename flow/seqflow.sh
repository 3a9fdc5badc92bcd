#!/bin/sh
set -eu

fail() {
  echo "seqflow: $*" >&2
  exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow Makefile in $FLOW_HOME"
command -v python3 > /dev/null || fail "python3 not found"
root=$(pwd)
work=$SIGNOFF_DIR/orfs
rm -rf "$work"
mkdir -p "$work"

# the final report writes scratch files into the current folder and its images start qt
cd "$work"
mkdir -m 700 runtime
export XDG_RUNTIME_DIR="$work/runtime"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
  > flow.log 2>&1 || { tail -30 flow.log >&2; fail "the flow stopped, see $work/flow.log"; }
echo "flow finished in $(( $(date +%s) - start )) s"

python3 - "$work" <<'EOF'
import json
import math
import sys

work = sys.argv[1]
logs = f"{work}/logs/ihp-sg13g2/sequencer/base"
results = f"{work}/results/ihp-sg13g2/sequencer/base"


def metrics(name):
    try:
        with open(f"{logs}/{name}") as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        sys.exit(f"seqflow: cannot read {name}: {error}")


def figure(table, key, name):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"seqflow: {name} has no number under {key}")
    return value


try:
    open(f"{results}/6_final.gds", "rb").close()
except OSError:
    sys.exit("seqflow: the flow wrote no 6_final.gds")

final = metrics("6_report.json")
route = metrics("5_2_route.json")
setup = figure(final, "finish__timing__setup__ws", "6_report.json")
hold = figure(final, "finish__timing__hold__ws", "6_report.json")
drc = figure(route, "detailedroute__route__drc_errors", "5_2_route.json")
antenna = figure(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
if drc != int(drc) or antenna != int(antenna) or drc < 0 or antenna < 0:
    sys.exit(f"seqflow: violation counts {drc} and {antenna} are not counts")
drc, antenna = int(drc), int(antenna)

# an empty path group reports a slack near 1e30
for name, slack in (("setup", setup), ("hold", hold)):
    if abs(slack) > 1e3:
        sys.exit(f"seqflow: {name} slack {slack} is not from a timed path")

print(f"routing drc violations {drc:d}, antenna violating nets {antenna:d}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {drc + antenna:d}")
EOF
