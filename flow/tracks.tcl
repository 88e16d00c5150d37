# TRACKS ON THE PIN GRID
# Pins lie on x = i * 0.48 um and y = j * 0.42 um from each cell's origin, which are the
# technology LEF's own pitches (Metal2 and Metal4 vertical at 0.48 um, Metal1, Metal3 and
# Metal5 horizontal at 0.42 um). The platform's make_tracks.tcl has them the other way round.
# Every track starts at the die's origin, so the core's origin must lie on the same grid.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1
make_tracks TopMetal2

# SIGNAL ROUTING LAYERS
set_routing_layers -signal Metal2-Metal5
