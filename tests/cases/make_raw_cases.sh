#!/bin/sh
set -e
cd "$(dirname "$0")"

ngspice -b rc.cir > /dev/null
ngspice -b tian_loop.cir > /dev/null

# DAMAGED COPIES
size=$(wc -c < rc_tran.raw)
head -c $((size - 1000)) rc_tran.raw > rc_tran_cut.raw
size=$(wc -c < rc_noise.raw)
head -c $((size - 8)) rc_noise.raw > rc_noise_cut.raw
head -n -20 rc_ac_ascii.raw > rc_ac_ascii_cut.raw
sed 's/^No. Variables: 4$/No. Variables: 4x/' rc_tran.raw > rc_tran_garbled.raw
sed 's/^\t2\tv(out)\tvoltage$/\t7\tv(out)\tvoltage/' rc_ac_ascii.raw > rc_ac_ascii_garbled.raw
