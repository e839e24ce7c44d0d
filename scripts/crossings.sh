#!/usr/bin/env bash
# Shortest benches once at the crossings of the specification's ranges, outside CI.
# Prints one "bench crossing: figures" row each; a run that printed no figures is FAILED and the
# script exits 1. Missed rows are printed, not failed: the record keeps failures too.
set -u
jobs=${JOBS:-4}
benches=${BENCHES:-"sparam idd wake_tx"}
out=build/crossings
mkdir -p "$out"

# name, configuration, signoff sim arguments
crossings=(
  "ff_1p08V_125C|signoff/tinyrfswitch.toml|--corner ff_1p32V_m40C --at vdd=1.08 --at temp=125"
  "ss_bcs_1p08V_125C|crossings/crossings.toml|--corner ss_bcs_1p08V_125C"
  "ff_wcs_1p32V_m40C|crossings/crossings.toml|--corner ff_wcs_1p32V_m40C"
)

run_one() {
  local bench=$1 line=$2 name config args dir figures
  IFS='|' read -r name config args <<< "$line"
  dir=$out/$bench.$name
  # shellcheck disable=SC2086
  signoff sim "$config" "$bench" $args --samples 0 --out "$dir" > "$dir.log" 2>&1
  figures=$(grep -m1 "^$bench " "$dir.log" | cut -d: -f2-)
  if [ -z "$figures" ]; then
    printf '%-8s %-18s FAILED (see %s.log)\n' "$bench" "$name" "$dir"
    return 1
  fi
  printf '%-8s %-18s %s\n' "$bench" "$name" "$figures"
  grep "^row .*missed" "$dir.log" | sed "s/^/         /"
  return 0
}
export -f run_one
export out

for bench in $benches; do
  for line in "${crossings[@]}"; do printf '%s\t%s\n' "$bench" "$line"; done
done | xargs -P "$jobs" -d '\n' -n 1 bash -c 'IFS=$'"'"'\t'"'"' read -r b l <<< "$0"; run_one "$b" "$l"' | tee "$out/summary.txt"
! grep -q FAILED "$out/summary.txt"
