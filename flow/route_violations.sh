#!/bin/bash
# the detailed router's last violation count in its log
set -euo pipefail

count=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$1" | tail -1)
[ -n "$count" ] || { echo "no violation count in $1" >&2; exit 1; }
echo "$count"
