#!/bin/sh
# Usage: CORNER=ss TEMP=-40 RES=high CAP=high char/review/run.sh DECK
# RES and CAP take nom, low or high. The kit's ss and ff sections carry nominal
# passives, so for other values we copy the section and swap its parameter files.
here=$(cd "$(dirname "$0")" && pwd)
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
corner=${CORNER:-tt}
res=${RES:-nom}
cap=${CAP:-nom}
work=$(mktemp -d)
cp "$here/$1" "$work/"
printf 'set num_threads=1\n' > "$work/.spiceinit"

if [ "$res" = nom ] && [ "$cap" = nom ]; then
  printf '.lib %s %s\n' "$lib" "$corner" > "$work/corner.inc"
else
  sed -n "/^\.lib $corner\$/,/^\.endl $corner\$/p" "$lib" |
    sed -e "s/parameters_res_nom/parameters_res_$res/" \
        -e "s/parameters_cap_nom/parameters_cap_$cap/" \
        -e "s|^\.include |.include $(dirname "$lib")/|" > "$work/corner.lib"
  printf '.lib corner.lib %s\n' "$corner" > "$work/corner.inc"
fi
printf '.temp %s\n' "${TEMP:-27}" >> "$work/corner.inc"

cd "$work" && OMP_NUM_THREADS=1 ngspice -b "$1"
status=$?
rm -rf "$work"
exit $status
