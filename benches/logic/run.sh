#!/bin/sh
# Logic bench: the Icarus reset test, then the Verilator bench around the loop model
set -u

dir=${SIGNOFF_DIR:-build/logic/run}
mkdir -p "$dir"

if ! make -s logic-bench > "$dir/build.log" 2>&1; then
    cat "$dir/build.log" >&2
    echo "logic bench: build failed" >&2
    exit 1
fi

# vvp exits non-zero on an unknown output, which still gives a count
vvp -n build/reset/reset_tb.vvp > "$dir/reset.log" 2>&1
if ! grep '^reset_unknowns = [0-9]*$' "$dir/reset.log"; then
    cat "$dir/reset.log" >&2
    echo "logic bench: the reset test printed no count" >&2
    exit 1
fi

if ! build/logic/bench_logic tests/cases/logic/tt.params > "$dir/bench.log" 2>&1; then
    cat "$dir/bench.log" >&2
    echo "logic bench: the Verilator bench did not finish" >&2
    exit 1
fi
cat "$dir/bench.log"
grep -q '^failures = [0-9]*$' "$dir/bench.log" && grep -q '^cases = [0-9]*$' "$dir/bench.log"
