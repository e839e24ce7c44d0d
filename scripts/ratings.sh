#!/usr/bin/env bash
# Input-power ratings at each corner on the extracted core, two corners at a time (outside CI).
# A corner whose run wrote no ratings record is FAILED and the script exits 1.
set -u
jobs=${JOBS:-2}
corners=${CORNERS:-"tt_1p20V_27C ss_1p08V_125C ff_1p32V_m40C ss_1p08V_m40C"}
out=build/ratings
mkdir -p "$out"
rm -f "$out/summary.txt"
python3 scripts/plots.py --stamp "$out" || exit 1

run_one() {
  local corner=$1 dir=$out/$1
  signoff sim ratings/ratings.toml ratings --corner "$corner" --samples 0 --out "$dir" > "$dir.log" 2>&1
  if [ ! -f "$dir/spec/ratings/$corner/ratings.json" ]; then
    echo "ratings $corner FAILED (see $dir.log)"
    return 1
  fi
  grep -m1 "^ratings $corner" "$dir.log"
}
export -f run_one
export out

status=0
printf '%s\n' $corners | xargs -P "$jobs" -n 1 bash -c 'run_one "$0"' || status=1
records=()
for corner in $corners; do
  record=$out/$corner/spec/ratings/$corner/ratings.json
  [ -f "$record" ] && records+=("$record")
done
if [ ${#records[@]} -gt 0 ]; then
  python3 tb/ratings.py --summary "${records[@]}" > "$out/summary.part" || status=1
  cat "$out/summary.part"
fi
# the summary stands only when every corner gave its record
[ $status -eq 0 ] && mv "$out/summary.part" "$out/summary.txt"
exit $status
