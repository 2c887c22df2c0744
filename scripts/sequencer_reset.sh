#!/bin/sh
# compiled from the sources of the tree that it runs in, so that a fault planted in a copy is what runs
set -u
run=${SIGNOFF_DIR:-build/sequencer}
mkdir -p "$run"
log=$run/sequencer_reset.log

if ! iverilog -g2012 -Wall -s sequencer_reset -o "$run/sequencer_reset.vvp" \
        tests/sequencer/sequencer_reset.sv rtl/sleep_sequencer.sv > "$run/sequencer_reset.build.log" 2>&1; then
    cat "$run/sequencer_reset.build.log" >&2
    echo "sequencer_reset: iverilog failed" >&2
    exit 1
fi

status=0
vvp -n "$run/sequencer_reset.vvp" > "$log" 2>&1 || status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
    echo "sequencer_reset: vvp exited $status" >&2
    exit 1
fi
if ! grep -q '^samples = [1-9][0-9]*$' "$log" || ! grep -q '^unknown_outputs = [0-9][0-9]*$' "$log" \
        || ! grep -q '^release_errors = [0-9][0-9]*$' "$log"; then
    echo "sequencer_reset: no samples, unknown_outputs or release_errors figure in $log" >&2
    exit 1
fi
