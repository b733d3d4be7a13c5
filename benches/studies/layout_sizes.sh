#!/usr/bin/env bash
# Usage: benches/studies/layout_sizes.sh [SCRATCH]   (default /tmp/blemra-studies/layout_sizes; JOBS sets signoff's cores)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=${1:-/tmp/blemra-studies/layout_sizes}
jobs=${JOBS:-$(nproc)}

# SCRATCH COPY
# Every set is drawn and signed off in a copy, so that build/ of the working tree is left alone.
rm -rf "$scratch"
mkdir -p "$scratch"
rsync -a --exclude build --exclude .venv --exclude .git "$root/" "$scratch/repo/"
cd "$scratch/repo"

# RANDOM SETS
python3 - "$scratch" <<'PY'
import json, random, sys
from blemra import sizes
random.seed(23)
base = json.load(open("tests/cases/sizes_cell11t.json"))
steps = round(sizes.MIN_WIDTH_UM / sizes.GRID_UM), round(sizes.MAX_WIDTH_UM / sizes.GRID_UM)
for index in range(10):
    widths = {name: random.randint(*steps) / 100 for name in sizes.WIDTHS["cell11t"]}
    json.dump({**base, "origin": "random widths for the layout study", "width_um": widths},
              open(f"{sys.argv[1]}/random_{index}.json", "w"))
PY

# DRAW AND CHECK
failed=()
for sizes in "$scratch"/random_*.json tests/cases/layout/*.json; do
    name=$(basename "$sizes" .json)
    echo "== $name: $(python3 -c "import json, sys; print(json.load(open(sys.argv[1]))['width_um'])" "$sizes")"
    PYTHONPATH=. python3 -m blemra cell cell11t --sizes "$sizes" -o build/cell11t.gds
    PYTHONPATH=. python3 -m blemra array cell11t --rows 8 --cols 8 --sizes "$sizes" -o build/core8x8.gds
    PYTHONPATH=. python3 -m blemra cell colper --sizes "$sizes" -o build/colper.gds
    if ! signoff run signoff/sram11t.toml --only drc,lvs -j "$jobs" > "$scratch/$name.log" 2>&1; then
        failed+=("$name")
    fi
    grep -E '^(PASS|FAIL)|^ +fail|figures' "$scratch/$name.log" || true
done

if (( ${#failed[@]} )); then
    echo "failed: ${failed[*]}"
    exit 1
fi
echo "every set passed drc and lvs"
