#!/usr/bin/env bash
set -u

# With --count the run ends without error once the count of unlisted failures is printed, so
# that a row can judge the count. A crash or a missing count fails either way.
count_only=0
[ "${1:-}" = "--count" ] && count_only=1

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/sequencer/tb"
log="$build/tb_tm_sequencer.log"
misses="$root/tests/rtl/listed_misses.txt"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "run_tb: $tool not found" >&2
        exit 2
    fi
done
[ -f "$misses" ] || { echo "run_tb: missing $misses" >&2; exit 2; }

mkdir -p "$build"
iverilog -g2012 -Wall -Wno-timescale -s tb_tm_sequencer -o "$build/tb_tm_sequencer.vvp" \
    "$root/rtl/tm_sequencer.sv" "$root/tests/rtl/tb_tm_sequencer.sv" || exit 1

# RUN
# A crash, a hang or a missing count fails.
(cd "$build" && vvp -n tb_tm_sequencer.vvp) | tee "$log"
status=${PIPESTATUS[0]}
count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
if [ "$status" -ne 0 ] || [ -z "$count" ]; then
    echo "run_tb: the testbench crashed or printed no failure count ($log)" >&2
    exit 1
fi

# LISTED MISSES
# A failed case named in listed_misses.txt is printed and does not fail the run.
# Any other failed case does.
unlisted=0
while IFS= read -r case; do
    if grep -qxF -- "$case" <(grep -v '^#' "$misses"); then
        echo "run_tb: listed miss: $case"
    else
        echo "run_tb: unlisted failure: $case"
        unlisted=$((unlisted + 1))
    fi
done < <(sed -n 's/^FAIL: \(.*\) (at [^)]*)$/\1/p' "$log")

found=$(grep -c '^FAIL: ' "$log")
if [ "$found" -ne "$count" ]; then
    echo "run_tb: $found FAIL lines against a count of $count" >&2
    exit 1
fi
echo "unlisted_failures = $unlisted"
[ "$count_only" -eq 1 ] || [ "$unlisted" -eq 0 ]
