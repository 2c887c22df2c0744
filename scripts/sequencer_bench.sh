#!/bin/sh
# compiled from the sources of the tree that it runs in, so that a fault planted in a copy is what runs
set -u
run=${SIGNOFF_DIR:-build/sequencer}
parameters=${1:-tests/cases/model/parameters.txt}
mkdir -p "$run"
log=$run/sequencer_bench_$(basename "$parameters" .txt).log

if ! verilator --binary --timing --no-sched-zero-delay -Wall -Wno-DECLFILENAME --build-jobs 1 \
        --top-module sequencer_bench -Mdir "$run/sequencer_bench.obj" -o sequencer_bench \
        tests/sequencer/sequencer_bench.sv model/solsleepram.sv rtl/sleep_sequencer.sv \
        > "$run/sequencer_bench.build.log" 2>&1; then
    tail -n 30 "$run/sequencer_bench.build.log" >&2
    echo "sequencer_bench: verilator failed (see $run/sequencer_bench.build.log)" >&2
    exit 1
fi

status=0
"$run/sequencer_bench.obj/sequencer_bench" +verilator+quiet +params="$parameters" > "$log" 2>&1 || status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
    echo "sequencer_bench: the bench exited $status" >&2
    exit 1
fi
if ! grep -q '^checks = [1-9][0-9]*$' "$log" || ! grep -q '^failures = [0-9][0-9]*$' "$log"; then
    echo "sequencer_bench: no checks or failures figure in $log" >&2
    exit 1
fi
