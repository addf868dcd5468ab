#!/bin/sh
cd "$(dirname "$0")/.." || exit 1
mkdir -p build/rtl

iverilog -g2012 -Wall -o build/rtl/trim_test.vvp -s trim_test rtl/joilc_trim.sv tests/trim_test.sv || exit 1

vvp -n build/rtl/trim_test.vvp > build/rtl/trim_test.log 2>&1
status=$?
cat build/rtl/trim_test.log

# Check the summary line too, because a bench that stops early still exits with 0.
grep -q '^[0-9][0-9]* passed, 0 failed$' build/rtl/trim_test.log || status=1
exit $status
