#!/bin/sh
# Three short studies of one seed on ngspice: two whole runs, and one killed with SIGKILL once its fifth
# trial has started and then resumed. The three sizes files must be equal byte for byte.
set -eu
[ $# -le 1 ] || { echo "usage: size_repeat.sh [RUN_FOLDER]" >&2; exit 2; }

root=$(realpath "$(dirname "$0")/../..")
out=$(realpath -m "${1:-/tmp/blemra-studies/size_repeat}")
case $out in "$root"/*) echo "run folders stay outside the repository" >&2; exit 1 ;; esac
mkdir -p "$out"
cd "$root"

study=build/size/cell11t_tt_27_seed7
sizes=$out/sizes.json
size() {
    PYTHONPATH=$root .venv/bin/python -m blemra size cell11t --corners tt --temps 27 --trials 8 --seed 7 \
        --out "$sizes" "$@"
}

# WHOLE RUNS
for run in first second; do
    rm -rf "$study" "$study.db"
    size 2> "$out/$run.progress"
    mv "$sizes" "$out/$run.json"
done

# KILLED AND RESUMED
rm -rf "$study" "$study.db"
PYTHONPATH=$root .venv/bin/python -m blemra size cell11t --corners tt --temps 27 --trials 8 --seed 7 \
    --out "$sizes" 2> "$out/killed.progress" &
pid=$!  # the Python process itself, not a subshell, so that SIGKILL stops the study
until grep -q "^trial 4 of 8" "$out/killed.progress"; do
    kill -0 $pid 2>/dev/null || { echo "the study ended before its fifth trial" >&2; exit 1; }
    sleep 1
done
sleep 5
kill -KILL $pid
wait $pid || true
sleep 10  # the orphaned ngspice runs of the killed trial end on their own
[ ! -e "$sizes" ] || { echo "the killed study wrote its sizes file" >&2; exit 1; }
size 2> "$out/resumed.progress"
mv "$sizes" "$out/resumed.json"

cmp "$out/first.json" "$out/second.json"
cmp "$out/first.json" "$out/resumed.json"
echo "three equal sizes files in $out"
