# Magic: LEF abstract of one cell from its GDS.
# Environment: CELL, GDS, OUT, SITE, WIDTH and HEIGHT in um, PINS as "NAME:CLASS ..." (I O B P G).
set cell $env(CELL)
gds readonly true
gds read $env(GDS)
load $cell

# OUTLINE, from the template rather than from the drawn shapes
box 0um 0um $env(WIDTH)um $env(HEIGHT)um
property FIXED_BBOX [box values]
property LEFclass CORE
property LEFsite $env(SITE)
property LEFsymmetry "X Y"

# PORTS, in the schematic's order
set order 0
foreach entry $env(PINS) {
    lassign [split $entry :] name kind
    if {[catch {port $name index} index] || $index < 0} {
        puts stderr "lef.tcl: $cell has no port $name"
        exit 1
    }
    port $name index [incr order]
    switch $kind {
        I { port $name class input;  port $name use signal }
        O { port $name class output; port $name use signal }
        B { port $name class inout;  port $name use signal }
        P { port $name class inout;  port $name use power }
        G { port $name class inout;  port $name use ground }
        default { puts stderr "lef.tcl: unknown pin class $kind"; exit 1 }
    }
}
# No -hide: each pin is then its whole drawn net and the obstructions are the other nets' shapes.
# -hide walls the pad under a label in with obstruction and leaves a router no room for a Via1.
lef write $env(OUT)
quit -noprompt
