#!/bin/sh
# elbow must exit non-zero on a bad source and leave no .mag behind, not even of the good ones
elbow=$1
cases=$2
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
status=0

if "$elbow" build --template elbow8 "$cases/../../cells/inv.sym" "$cases/symbolic/garbled_number.sym" -o "$out/mixed" 2>"$out/err"; then
    echo "cli: a bad source was accepted"; status=1
fi
grep -q "garbled_number.sym:8: garbled number" "$out/err" || { echo "cli: no file and line in the error"; cat "$out/err"; status=1; }
[ -z "$(ls -A "$out/mixed" 2>/dev/null)" ] || { echo "cli: files were written"; ls "$out/mixed"; status=1; }

if "$elbow" build --template elbow8 "$cases/symbolic/unfoldable.sym" -o "$out/fold" 2>/dev/null; then
    echo "cli: an unfoldable device was accepted"; status=1
fi
[ -z "$(ls -A "$out/fold" 2>/dev/null)" ] || { echo "cli: files were written"; status=1; }

if "$elbow" build --template nokit "$cases/../../cells/inv.sym" -o "$out/kit" 2>/dev/null; then
    echo "cli: an unknown template was accepted"; status=1
fi

"$elbow" build --template elbow16 "$cases/../../cells/inv.sym" -o "$out/good" >/dev/null || status=1
[ -f "$out/good/elbow16__inv_4.mag" ] || { echo "cli: the good cell was not written"; status=1; }
[ -z "$(find "$out/good" -name '*.partial')" ] || { echo "cli: a partial file was left"; status=1; }
exit $status
