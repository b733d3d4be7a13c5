#!/bin/sh
set -e
[ $# -eq 2 ] || { echo "usage: run_deck.sh DECK RUN_FOLDER" >&2; exit 2; }

deck=$(realpath "$1")
folder=$2
case $(realpath -m "$folder") in
    "$(realpath "$(dirname "$0")/../..")"/*) echo "run folders stay outside the repository" >&2; exit 1 ;;
esac

mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"
echo "set num_threads=1" >> "$folder/.spiceinit"

cd "$folder"
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b "$deck" > run.log 2>&1
grep -E '^[A-Za-z0-9_]+ = ' run.log
