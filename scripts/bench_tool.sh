#!/bin/sh
# times elbow alone over every source of each template; Magic's GDS and LEF writing is not included
set -e
elbow=${1:-build/tool/elbow}
repeats=${2:-3}
sources_elbow8=${SOURCES_elbow8:?the sources of elbow8, from make bench-tool}
sources_elbow16=${SOURCES_elbow16:?the sources of elbow16, from make bench-tool}
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

start=$(date +%s.%N)
for i in $(seq "$repeats"); do
    "$elbow" build --template elbow8 $sources_elbow8 -o "$out/elbow8" >/dev/null
    "$elbow" build --template elbow16 $sources_elbow16 -o "$out/elbow16" >/dev/null
done
end=$(date +%s.%N)
cells=$(ls "$out"/elbow8/*.mag "$out"/elbow16/*.mag | wc -l)

awk -v start="$start" -v end="$end" -v cells="$cells" -v repeats="$repeats" -v cores="$(nproc)" 'BEGIN {
    total = (end - start) / repeats
    printf "bench-tool: %d cells in both templates, %d runs, on %d cores\n", cells, repeats, cores
    printf "bench-tool: %.1f ms for both templates, %.1f ms a cell (process start included)\n", total * 1000, total * 1000 / cells
}'

# each source alone, by elbow's own clock, which runs from reading the source to writing the .mag files
for template in elbow8 elbow16; do
    sources=$sources_elbow8
    [ "$template" = elbow16 ] && sources=$sources_elbow16
    for source in $sources; do
        for i in $(seq "$repeats"); do
            "$elbow" build --template "$template" "$source" -o "$out/one" >>"$out/times"
        done
        awk -v source="$source" -v template="$template" -v repeats="$repeats" '
            $1 == "elbow:" && $3 == "cells" { cells += $2; seconds += $(NF - 1); runs++ }
            END {
                if (runs != repeats || cells == 0) { print "bench-tool: no timing from elbow for " source; exit 1 }
                printf "bench-tool: %s in %s, %d cells, %.1f ms a cell inside elbow\n",
                    source, template, cells / repeats, seconds * 1000 / cells
            }' "$out/times"
        cat "$out/times" >>"$out/all"
        rm "$out/times"
    done
done
awk -v repeats="$repeats" '
    $1 == "elbow:" && $3 == "cells" { cells += $2; seconds += $(NF - 1) }
    END {
        if (cells == 0) { print "bench-tool: no timing from elbow"; exit 1 }
        printf "bench-tool: %d cells in the library, %.1f ms a cell inside elbow\n", cells / repeats, seconds * 1000 / cells
    }' "$out/all"
