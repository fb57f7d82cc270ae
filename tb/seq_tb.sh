#!/usr/bin/env bash
# seq_tb command bench: builds and runs tgc_seq_tb in Icarus in the run folder
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/seq_tb}"
mkdir -p "$work"
cd "$work"
iverilog -g2012 -Wall -o tgc_seq_tb.vvp "$root/rtl/tgc_seq.sv" "$root/tb/tgc_seq_tb.sv"
vvp -n tgc_seq_tb.vvp +seed=1 > tb.log
cat tb.log
for figure in failures unknown_outputs; do
    grep -q "^$figure = [0-9]*$" tb.log || { echo "seq_tb: no $figure line" >&2; exit 1; }
done
