#!/usr/bin/env bash
# sparam at each corner on the extracted core, for the plots and the Touchstone files (outside CI).
# Writes build/sparam/done only when every corner printed its figures.
set -u
corners=${CORNERS:-"tt_1p20V_27C ss_1p08V_125C ff_1p32V_m40C ss_1p08V_m40C"}
out=build/sparam
mkdir -p "$out"
rm -f "$out/done"
python3 scripts/plots.py --stamp "$out" || exit 1
status=0
for corner in $corners; do
  signoff sim signoff/tinyrfswitch.toml sparam --corner "$corner" --samples 0 --out "$out/$corner" > "$out/$corner.log" 2>&1
  if ! grep -m1 "^sparam $corner" "$out/$corner.log"; then
    echo "sparam $corner FAILED (see $out/$corner.log)"
    status=1
  fi
done
[ $status -eq 0 ] && touch "$out/done"
exit $status
