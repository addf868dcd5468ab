#!/bin/sh
cd "$(dirname "$0")/.." || exit 1

if [ -z "$PDK_ROOT" ]; then
    echo "PDK_ROOT is not set"
    exit 1
fi

# BUILD
mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/joilc_trim.vvp -s joilc_trim rtl/joilc_trim.sv || exit 1

# vlnggen names its library after a .v source and builds in the current folder.
# Remove the old library first, because ngspice exits with 0 when the build fails.
rm -f build/rtl/tester.so
ln -sf ../../benches/tester.sv build/rtl/tester.v
(cd build/rtl && ngspice -- vlnggen --timing tester.v > tester_vlnggen.log 2>&1 < /dev/null)
if [ ! -f build/rtl/tester.so ]; then
    echo "tester.so was not built, see build/rtl/tester_vlnggen.log"
    exit 1
fi

# RUN FOLDER
run=build/cosim
rm -rf "$run"
mkdir -p "$run"
cd "$run" || exit 1
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
ln -s ../rtl/joilc_trim.vvp ../rtl/tester.so .
cat > header.spice <<HEADER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8
HEADER

# CASES
passed=0
failed=0

check() {
    if [ "$1" = ok ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "FAIL threshold $threshold: $2"
    fi
}

value() {
    sed -n "s/^$1 = //p" "$log" | tail -n 1
}

for threshold in 23 7; do
    log=search_$threshold.log
    echo ".param threshold=$threshold" > threshold.spice
    /usr/bin/time -f '%U %S' -o cpu_$threshold.txt \
        ngspice -b ../../tests/cases/cosim_search.sp > "$log" 2>&1

    # A d_cosim library that does not load leaves the run going with the block idle.
    if grep -q 'failed to load' "$log"; then
        check bad "a d_cosim library did not load"
    else
        check ok
    fi

    code_in=$(value code_in)
    code_out=$(value code_out)
    done_rise=$(value done_rise)
    timeout_end=$(value timeout_end)
    echo "threshold $threshold: code_in $code_in, code_out $code_out, done at $done_rise s," \
        "cpu $(awk 'END { print $1 + $2 }' cpu_$threshold.txt) s"

    [ "$code_in" = "$threshold" ] && check ok || check bad "code_in is '$code_in'"
    [ "$code_out" = "$threshold" ] && check ok || check bad "code_out is '$code_out'"
    echo "$done_rise" | grep -Eq '^[0-9.]+[eE][-+]?[0-9]+$' && check ok || check bad "DONE never rose"
    [ "$timeout_end" = 0 ] && check ok || check bad "TIMEOUT is '$timeout_end'"
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
