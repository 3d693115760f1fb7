# Seacap routing tracks

# Put Metal1 to Metal5 on the cells' grid, because the platform's tracks miss it and slow the router.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# Take the top layers from the technology LEF
make_tracks TopMetal1
make_tracks TopMetal2
