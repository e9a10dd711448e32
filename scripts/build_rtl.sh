#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out="$root/build/rtl"

mkdir -p "$out"
rm -f "$out/cal_sar.vvp"
iverilog -g2012 -Wall -s cal_sar -o "$out/cal_sar.vvp" "$root/rtl/cal_sar.sv"
echo "built $out/cal_sar.vvp"
