#!/bin/bash
# ------------------------------------------------------------------
# demo.sh  calibrate, then convert a default sensor at typical
# ------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

config=signoff/thefloatcdc.toml
csig=${CSIG:-3.3p}
cstand=${CSTAND:-2.5p}
mkdir -p build

# calibration
echo "demo: calibration deck at typical, csig $csig, cstand $cstand (172 converter cycles, about 15 minutes)"
signoff sim "$config" calibration --corner typical --out build/demo_calibration --at "csig=$csig" --at "cstand=$cstand" | tee build/demo_calibration.txt
code=$(python3 scripts/sim_figure.py build/demo_calibration.txt calibration locked_code) || { echo "demo: the calibration locked no code" >&2; exit 1; }
code=$(printf "%.0f" "$code")

# conversion at the locked code
echo "demo: modulator deck at typical with code $code forced (136 converter cycles, about 15 minutes)"
signoff sim "$config" modulator --corner typical --out build/demo_modulator --at "csig=$csig" --at "cstand=$cstand" --at "code=$code" | tee build/demo_modulator.txt
for name in density density_expected density_error_pct; do
    value=$(python3 scripts/sim_figure.py build/demo_modulator.txt modulator $name) || { echo "demo: no $name printed" >&2; exit 2; }
    echo "$name = $value"
done
echo "locked_code = $code"
