#!/bin/sh
# Regenerate every generated schematic and bench deck (for humans; CI does not run it).
# Then `make cells && python3 cells/gen/check.py` netlists the cells and checks every connection.
set -e
cd "$(dirname "$0")/../.."
for g in bias comparator scnet clkgen ota; do
    python3 cells/gen/$g.py
done
python3 benches/gen_switch.py
