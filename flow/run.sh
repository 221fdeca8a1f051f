#!/bin/sh
# usage: flow/run.sh [run|report], from the project's root; both steps by default
set -eu

out=build/flow
step=${1:-all}
root=$(pwd)
case "$step" in
    all|run|report) ;;
    *) echo "usage: flow/run.sh [run|report]" >&2; exit 2 ;;
esac

if [ "$step" = all ] || [ "$step" = run ]; then
    for tool in openroad yosys klayout; do
        command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
    done
    [ -f "${FLOW_HOME:-/nonexistent}/Makefile" ] || { echo "missing OpenROAD-flow-scripts under FLOW_HOME" >&2; exit 1; }
    rm -rf "$out"
    mkdir -p "$out"

    # the kit's tools are on PATH, not under the flow's own tools folder, and
    # the project's make flags are kept from the flow's make
    if ! /usr/bin/time -f '%U %S' -o "$out/cpu.txt" \
        env -u MAKEFLAGS -u MFLAGS make -C "$FLOW_HOME" --no-print-directory \
            DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$out" \
            OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
            NUM_CORES=2 finish > "$out/flow.log" 2>&1; then
        tail -30 "$out/flow.log" >&2
        echo "flow failed, see $out/flow.log" >&2
        exit 1
    fi
    touch "$out/done"
fi

# violations are the routing DRC errors, nets that break the antenna rule after
# repair, max slew, capacitance and fanout violators at each corner, and
# check_setup warnings
if [ "$step" = all ] || [ "$step" = report ]; then
    "${PYTHON:-python3}" -m measure.flow_report "$out"
fi
