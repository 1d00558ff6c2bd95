#!/usr/bin/env bash
# Sequencer from RTL to GDS on sky130hd; usage: scripts/flow.sh [RUN_DIR]
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
run_dir="${1:-${SIGNOFF_DIR:-}}"
if [ -z "$run_dir" ]; then
    echo "flow.sh: give a run folder outside the repository, or run under signoff (SIGNOFF_DIR)" >&2
    exit 2
fi
run_dir="$(realpath -m "$run_dir")"
# Inside the repository only where git ignores it (build/, the bench's own folder)
case "$run_dir/" in
    "$root"/*)
        if ! git -C "$root" check-ignore -q "$run_dir"; then
            echo "flow.sh: $run_dir is in the repository and not ignored by git" >&2
            exit 2
        fi ;;
esac
mkdir -p "$run_dir"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

# A reused folder would let make keep stale stages, so each run starts clean.
cd "$run_dir"
rm -rf logs objects reports results flow.log
start=$(date +%s)
status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run_dir" \
    > "$run_dir/flow.log" 2>&1 || status=$?
echo "flow: exit $status after $(( $(date +%s) - start )) s, log $run_dir/flow.log" >&2
if [ "$status" -ne 0 ]; then
    tail -n 30 "$run_dir/flow.log" >&2
    exit "$status"
fi

python3 "$root/scripts/flow_reports.py" "$run_dir"
