#!/usr/bin/env bash
# himtherm logic bench
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

for tool in iverilog vvp verilator; do
    command -v "$tool" >/dev/null || { echo "logic: $tool is not installed" >&2; exit 1; }
done

# Each entry is a testbench module, then its sources. A testbench must print "failures = N" once.
testbenches=(
    "controller_tb tests/logic/controller_tb.sv rtl/himtherm_cosim.v rtl/himtherm_controller.sv"
    "backend_tb tests/logic/backend_tb.sv rtl/himtherm_backend.sv"
    "reset_tb tests/logic/reset_tb.sv rtl/himtherm_digital.sv rtl/himtherm_controller.sv rtl/himtherm_backend.sv"
)

cd "$work"
total=0
for entry in "${testbenches[@]}"; do
    read -r name sources <<<"$entry"
    paths=()
    for source in $sources; do
        paths+=("$root/$source")
    done

    # Build
    echo "logic: building $name"
    iverilog -g2012 -Wall -Wno-timescale -I "$root/rtl" -s "$name" -o "$name.vvp" "${paths[@]}"

    # Run, keeping the log out of the figures
    # A testbench that ends on $fatal after counting failures still reports them, so a non-zero
    # exit is an error only when no failure was counted.
    echo "logic: running $name"
    status=0
    vvp -n "$name.vvp" "+vectors=$root/tests/cases/backend_vectors.txt" >"$name.log" 2>&1 || status=$?
    count=$(grep -c '^failures = [0-9][0-9]*$' "$name.log" || true)
    if [ "$count" -ne 1 ]; then
        tail -n 20 "$name.log" >&2
        echo "logic: $name printed $count failure counts, not one (exit status $status)" >&2
        exit 1
    fi
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$name.log")
    if [ "$status" -ne 0 ] && [ "$failures" -eq 0 ]; then
        tail -n 20 "$name.log" >&2
        echo "logic: $name exited with status $status" >&2
        exit 1
    fi
    grep '^FAIL' "$name.log" | head -n 5 | sed "s/^/logic: $name: /" || true
    echo "logic: $name has $failures failures"
    total=$((total + failures))
done

# The logic top around the real-number model, which needs Verilator for its real ports
echo "logic: building digital_tb"
verilator --binary --timing -j 1 -Wno-TIMESCALEMOD -I"$root/rtl" --top-module digital_tb \
    -Mdir digital_tb_obj -o ../digital_tb "$root/rtl/himtherm_controller.sv" \
    "$root/rtl/himtherm_backend.sv" "$root/rtl/himtherm_digital.sv" "$root/model/himtherm_model.sv" \
    "$root/tests/logic/digital_tb.sv" >digital_tb_build.log 2>&1 || {
    tail -n 20 digital_tb_build.log >&2
    echo "logic: digital_tb did not build" >&2
    exit 1
}
echo "logic: running digital_tb"
status=0
./digital_tb "+params=$root/model/typical.params" >digital_tb.log 2>&1 || status=$?
count=$(grep -c '^failures = [0-9][0-9]*$' digital_tb.log || true)
if [ "$status" -ne 0 ] || [ "$count" -ne 1 ]; then
    tail -n 20 digital_tb.log >&2
    echo "logic: digital_tb exited with status $status and printed $count failure counts" >&2
    exit 1
fi
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' digital_tb.log)
grep '^FAIL' digital_tb.log | head -n 5 | sed "s/^/logic: digital_tb: /" || true
echo "logic: digital_tb has $failures failures"
total=$((total + failures))

echo "failures = $total"
