#!/usr/bin/env bash
# CPU seconds of each bench at each corner, one signoff sim each, JOBS at a time.
# Prints "bench corner cpu_s figures" rows; a run with no figures prints FAILED and the script exits 1.
set -u
config=${CONFIG:-signoff/tinyrfswitch.toml}
jobs=${JOBS:-4}
benches=${BENCHES:-"sparam p1db wake_tx wake_rx frame idd"}
corners=${CORNERS:-"tt_1p20V_27C ss_1p08V_125C ff_1p32V_m40C ss_1p08V_m40C"}
out=build/cpu/$(basename "$config" .toml)
mkdir -p "$out"

run_one() {
  local bench=$1 corner=$2 dir=$out/$1.$2 figures
  rm -rf "$dir"
  # signoff sim exits non-zero on a missed row too: a run counts as failed only without figures
  /usr/bin/time -f "%U %S" -o "$dir.time" \
    signoff sim "$config" "$bench" --corner "$corner" --samples 0 --out "$dir" > "$dir.log" 2>&1
  figures=$(grep -m1 "^$bench $corner:" "$dir.log" | cut -d: -f2-)
  if [ -z "$figures" ] || [ ! -s "$dir.time" ]; then
    printf '%-8s %-14s FAILED (see %s.log)\n' "$bench" "$corner" "$dir"
    return 1
  fi
  read -r user sys < <(tail -n 1 "$dir.time")
  printf '%-8s %-14s %7.1f  %s\n' "$bench" "$corner" "$(echo "$user + $sys" | bc)" "$figures"
}
export -f run_one
export config out

for bench in $benches; do for corner in $corners; do echo "$bench $corner"; done; done |
  xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$1"'
