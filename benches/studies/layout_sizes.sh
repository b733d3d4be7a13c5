#!/usr/bin/env bash
# Draws cell11t for eight seeded random sets of widths and runs signoff's drc and lvs on each, in a scratch copy
# of the repository so that build/ here is left alone.
# Usage: benches/studies/layout_sizes.sh [SCRATCH]   (default /tmp/blemra-studies/layout_sizes)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=${1:-/tmp/blemra-studies/layout_sizes}
rm -rf "$scratch"
mkdir -p "$scratch"
rsync -a --exclude build --exclude .venv --exclude .git "$root/" "$scratch/repo/"
cd "$scratch/repo"

python3 - "$scratch" <<'PY'
import json, random, sys
random.seed(11)
base = json.load(open("tests/cases/sizes_cell11t.json"))
names = ["M1_M3", "M2_M4", "M5_M6", "M7", "M10", "M8", "M9", "M11"]
for index in range(8):
    widths = {name: random.randint(15, 100) / 100 for name in names}
    json.dump({**base, "origin": "random widths for the layout study", "width_um": widths},
              open(f"{sys.argv[1]}/sizes_{index}.json", "w"))
PY

for index in 0 1 2 3 4 5 6 7; do
    sizes="$scratch/sizes_$index.json"
    echo "== set $index: $(python3 -c "import json; print(json.load(open('$sizes'))['width_um'])")"
    PYTHONPATH=. python3 -m blemra cell cell11t --sizes "$sizes" -o build/cell11t.gds
    signoff run signoff/sram11t.toml --only drc,lvs | grep -E '^(PASS|FAIL)|^ +fail|figures'
done
