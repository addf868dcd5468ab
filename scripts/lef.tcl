gds read $env(GDS)
load $env(CELL)

# The macro is placed whole, so the LEF hides everything but its pins.
lef write $env(OUT) -hide
quit -noprompt
