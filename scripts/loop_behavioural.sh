#!/usr/bin/env bash
# Behavioural loop at typical
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/behavioural"
pdk=${PDK_ROOT:-/opt/pdk}
mkdir -p "$work/run"

# Write a typical-corner header like the one signoff gives a bench
cat > "$work/header.spice" <<HEADER
* tt
.lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include "$pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HEADER
echo "* no transistor cells" > "$work/cells.spice"

# Run the loop bench on the behavioural blocks
SIGNOFF_HEADER="$work/header.spice" SIGNOFF_NETLIST="$work/cells.spice" SIGNOFF_DIR="$work/run" \
SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 \
  python3 "$root/benches/loop.py" --behavioural
