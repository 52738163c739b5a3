#!/usr/bin/env bash
# Each block's shortest bench at the crossings, one signoff sim a bench and corner
set -u
cd "$(dirname "$0")/.."
benches=${BENCHES:-"comparator comparator_noise switch refbuf_loop droop startup"}
corners=${CORNERS:-"ss_cold ff_low_hot ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot"}
mkdir -p build/crossings

status=0
for bench in $benches; do
    for corner in $corners; do
        log=build/crossings/$bench.$corner.log
        signoff sim crossings/crossings.toml "$bench" --corner "$corner" -j 2 --out "build/crossings/$bench.$corner" >"$log" 2>&1 || status=1
        grep -E "^row |error" "$log" | sed "s/^/$bench $corner: /"
    done
done
exit $status
