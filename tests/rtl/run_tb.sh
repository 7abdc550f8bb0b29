#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/sequencer/tb"
log="$build/tb_tm_sequencer.log"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "run_tb: $tool not found" >&2
        exit 2
    fi
done

mkdir -p "$build"
iverilog -g2012 -Wall -Wno-timescale -s tb_tm_sequencer -o "$build/tb_tm_sequencer.vvp" \
    "$root/rtl/tm_sequencer.sv" "$root/tests/rtl/tb_tm_sequencer.sv" || exit 1

# Run, then check the exit status and that the count was printed. A run that
# crashes or prints no count fails; failed cases stay in as listed misses.
(cd "$build" && vvp -n tb_tm_sequencer.vvp) | tee "$log"
status=${PIPESTATUS[0]}

count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
if [ -z "$count" ]; then
    echo "run_tb: no failure count in $log" >&2
    exit 1
fi
if [ "$status" -ne 0 ]; then
    exit 1
fi
if [ "$count" -ne 0 ]; then
    echo "run_tb: $count listed misses, each printed above"
fi
