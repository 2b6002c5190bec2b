#!/usr/bin/env bash
# usage: bash benches/logic.sh [corner package]

set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
package=${1:-$root/model/tafmon_corner_tt.sv}
folder=${SIGNOFF_DIR:-$root/build/logic}

fail() {
    echo "logic: $*" >&2
    exit 1
}

[ -f "$package" ] || fail "no corner package $package"
mkdir -p "$folder" || fail "can't make $folder"
rm -rf "$folder/obj"

# build
verilator --binary --timing --threads 1 --build-jobs 1 --timescale 1ns/1ps --no-sched-zero-delay \
    --top-module tafmon_logic_bench -Mdir "$folder/obj" \
    "$package" "$root/model/tafmon_model.sv" "$root/model/tafmon_model_corner.sv" "$root/benches/model/tafmon_model_logic.sv" "$root/rtl/tafmon_trim.sv" \
    "$root/benches/logic/tafmon_logic_bench.sv" > "$folder/build.log" 2>&1 \
    || fail "verilator failed (see $folder/build.log)"

# run
"$folder/obj/Vtafmon_logic_bench" > "$folder/run.log" 2>&1
status=$?
cat "$folder/run.log"
[ "$status" -eq 0 ] || fail "the bench exited with status $status"
grep -Eq '^failures = [0-9]+$' "$folder/run.log" || fail "the bench printed no failures line"
