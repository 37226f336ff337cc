#!/bin/bash
# ------------------------------------------------------------------
# demo.sh  calibrate, then convert a default sensor at typical
# ------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

config=signoff/thefloatcdc.toml
csig=${CSIG:-3.3p}
cstand=${CSTAND:-2.5p}

# calibration
signoff sim "$config" calibration --corner typical --out build/demo_calibration --at "csig=$csig" --at "cstand=$cstand" | tee build/demo_calibration.txt
code=$(grep -Eo "locked_code *= *[0-9.e+-]+" build/demo_calibration.txt | tail -1 | awk -F= '{printf "%d", $2 + 0.5}')
if [ -z "$code" ]; then
    echo "demo: the calibration locked no code" >&2
    exit 1
fi

# conversion at the locked code
signoff sim "$config" modulator --corner typical --out build/demo_modulator --at "csig=$csig" --at "cstand=$cstand" --at "code=$code" | tee build/demo_modulator.txt
grep -E "^ *density *=" build/demo_modulator.txt || { echo "demo: no density printed" >&2; exit 1; }
