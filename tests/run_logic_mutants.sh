#!/bin/sh
cd "$(dirname "$0")/.." || exit 1

status=0
base=build/logic/mutants
rm -rf "$base"
mkdir -p "$base/clean"

# COPIES
for patch in tests/cases/logic_round_nearest.patch tests/cases/logic_no_restart.patch; do
    name=$(basename "$patch" .patch)
    mkdir -p "$base/$name"
    cp rtl/joilc_trim.sv "$base/$name/joilc_trim.sv"
    if ! patch --batch --fuzz=0 --no-backup-if-mismatch "$base/$name/joilc_trim.sv" "$patch" \
            > "$base/$name/patch.log" 2>&1; then
        echo "$name: $patch does not apply to rtl/joilc_trim.sv"
        cat "$base/$name/patch.log"
        exit 1
    fi
done
cp rtl/joilc_trim.sv "$base/clean/joilc_trim.sv"

# RUNS
# The three runs take about a minute each, so they run side by side.
for name in clean logic_round_nearest logic_no_restart; do
    (SIGNOFF_DIR="$base/$name/run" tclsh benches/logic.tcl --rtl "$base/$name/joilc_trim.sv" \
        > "$base/$name/counts.txt" 2> "$base/$name/errors.txt"; echo $? > "$base/$name/status") &
done
wait

# COUNTS
for name in clean logic_round_nearest logic_no_restart; do
    if [ "$(cat "$base/$name/status")" != 0 ]; then
        echo "$name: the logic bench did not run"
        cat "$base/$name/errors.txt"
        status=1
        continue
    fi
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$base/$name/counts.txt")
    unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$base/$name/counts.txt")
    if [ -z "$failures" ] || [ -z "$unknown" ]; then
        echo "$name: unreadable counts"
        cat "$base/$name/counts.txt"
        status=1
        continue
    fi
    echo "$name: failures = $failures, unknown_outputs = $unknown"
    if [ "$name" = clean ]; then
        if [ "$failures" -ne 0 ] || [ "$unknown" -ne 0 ]; then
            echo "clean: the RTL as it stands must give no failures and no unknown outputs"
            status=1
        fi
    elif [ "$failures" -lt 1 ]; then
        echo "$name: the logic bench did not catch this mutant"
        status=1
    fi
done

exit $status
