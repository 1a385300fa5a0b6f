#!/usr/bin/env bash
# Crossing-corner sweep
set -u
benches=$1
corners=$2

echo "Crossing-corner runs of the schematic, written by scripts/crossings.sh (make crossings)."
echo "Each line is what signoff sim printed for one bench at one corner; a failed run says so."
echo "The drawn blocks' schematics carry no wire loads. signoff/botbuf_crossings.toml holds the"
echo "binding rows at fs_hot, ff_lowv_hot and ss_lowrc_cold on the extracted core in CI."
echo
status=0
for bench in $benches; do
    for corner in $corners; do
        echo "run $bench $corner" >&2
        if ! output=$(signoff sim corners/crossings.toml "$bench" --corner "$corner" --schematic \
                --out "build/crossings/$bench-$corner" 2>&1); then
            status=1
        fi
        echo "$output" | grep -v '^Not a sign-off' | sed 's/^/    /'
    done
done
exit $status
