#!/usr/bin/env bash
# CPU seconds of each bench of a configuration at each corner, one signoff sim each, JOBS at a time.
# Prints "bench corner cpu_s figures" rows; a run with no figures prints FAILED and the script exits 1.
set -u
config=${CONFIG:-signoff/tinyrfswitch.toml}
jobs=${JOBS:-4}
# every bench and corner of the configuration and the files it includes, unless given
listed() {
  python3 - "$config" "$1" <<'EOF'
import sys, tomllib
names, path = [], sys.argv[1]
while path:
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    names += [entry["name"] for entry in data.get(sys.argv[2], [])]
    path = data.get("include")
print(" ".join(dict.fromkeys(names)))
EOF
}
benches=${BENCHES:-$(listed bench)}
corners=${CORNERS:-$(listed corner)}
if [ -z "$benches" ] || [ -z "$corners" ]; then
  echo "no benches or corners in $config" >&2
  exit 1
fi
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
