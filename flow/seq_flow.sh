#!/usr/bin/env bash
# seq_flow command bench: the stock flow on tgc_seq, then its figures from the flow's own reports
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
bash "$root/flow/run.sh" "$work"
python3 "$root/flow/flow_report.py" "$work"
