#!/usr/bin/env bash
# sparam at every corner and crossing, on the extracted core and on the schematic, side by side.
# Prints "point view il_tx_db il_rx_db iso_db rl_db iso28_db" rows; a run with no figures is FAILED and the
# script exits 1.
set -u
out=build/views
mkdir -p "$out"
status=0

points=(
  "tt_1p20V_27C|signoff/tinyrfswitch.toml|--corner tt_1p20V_27C"
  "ss_1p08V_125C|signoff/tinyrfswitch.toml|--corner ss_1p08V_125C"
  "ff_1p32V_m40C|signoff/tinyrfswitch.toml|--corner ff_1p32V_m40C"
  "ss_1p08V_m40C|signoff/tinyrfswitch.toml|--corner ss_1p08V_m40C"
  "ff_1p08V_125C|signoff/tinyrfswitch.toml|--corner ff_1p32V_m40C --at vdd=1.08 --at temp=125"
  "ss_bcs_1p08V_125C|crossings/crossings.toml|--corner ss_bcs_1p08V_125C"
  "ff_wcs_1p32V_m40C|crossings/crossings.toml|--corner ff_wcs_1p32V_m40C"
)

figure() { sed -n "s/.*[ ,]$1=\([-0-9.e]*\).*/\1/p" <<< "$2"; }

printf '%-18s %-10s %8s %8s %7s %7s %8s\n' point view il_tx_db il_rx_db iso_db rl_db iso28_db
for line in "${points[@]}"; do
  IFS='|' read -r name config args <<< "$line"
  for view in extracted schematic; do
    flag=""; [ "$view" = schematic ] && flag="--schematic"
    log=$out/$name.$view.log
    # shellcheck disable=SC2086
    signoff sim "$config" sparam $args $flag --out "$out/$name.$view" > "$log" 2>&1
    figures=$(grep -m1 "^sparam " "$log")
    il_tx=$(figure il_ant_tx_db "$figures"); il_rx=$(figure il_ant_rx_db "$figures")
    if [ -z "$figures" ] || [ -z "$il_tx" ] || [ -z "$il_rx" ]; then
      printf '%-18s %-10s FAILED (see %s)\n' "$name" "$view" "$log"; status=1; continue
    fi
    printf '%-18s %-10s %8s %8s %7s %7s %8s\n' "$name" "$view" "$il_tx" "$il_rx" "$(figure iso_db "$figures")" \
      "$(figure rl_db "$figures")" "$(figure iso28_db "$figures")"
  done
done
exit $status
