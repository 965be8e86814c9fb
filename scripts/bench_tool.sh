#!/bin/sh
# times elbow alone over every source in both templates; Magic's GDS and LEF writing is not included
set -e
elbow=${1:-build/tool/elbow}
repeats=${2:-200}
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT

cells=0
start=$(date +%s.%N)
for i in $(seq "$repeats"); do
    for template in elbow8 elbow16; do
        "$elbow" build --template "$template" cells/*.sym -o "$out/$template" >/dev/null
    done
done
end=$(date +%s.%N)
cells=$(ls "$out"/elbow8/*.mag "$out"/elbow16/*.mag | wc -l)

awk -v start="$start" -v end="$end" -v cells="$cells" -v repeats="$repeats" -v cores="$(nproc)" 'BEGIN {
    total = (end - start) / repeats
    printf "bench-tool: %d cells in both templates, %d runs, on %d cores\n", cells, repeats, cores
    printf "bench-tool: %.2f ms for both templates, %.3f ms a cell (process start included)\n", total * 1000, total * 1000 / cells
}'

# each source alone, by elbow's own clock, which runs from reading the source to writing the .mag files
for source in cells/*.sym; do
    for i in $(seq "$repeats"); do
        for template in elbow8 elbow16; do
            "$elbow" build --template "$template" "$source" -o "$out/one" >>"$out/times"
        done
    done
    awk -v source="$source" -v repeats="$repeats" '
        $1 == "elbow:" && $3 == "cells" { cells += $2; seconds += $(NF - 1); runs++ }
        END {
            if (runs != 2 * repeats || cells == 0) { print "bench-tool: no timing from elbow for " source; exit 1 }
            printf "bench-tool: %s, %d cells in both templates, %.3f ms a cell inside elbow\n",
                source, cells / repeats, seconds * 1000 / cells
        }' "$out/times"
    cat "$out/times" >>"$out/all"
    rm "$out/times"
done
awk -v repeats="$repeats" '
    $1 == "elbow:" && $3 == "cells" { cells += $2; seconds += $(NF - 1) }
    END {
        if (cells == 0) { print "bench-tool: no timing from elbow"; exit 1 }
        printf "bench-tool: %d cells in the library, %.3f ms a cell inside elbow\n", cells / repeats, seconds * 1000 / cells
    }' "$out/all"
