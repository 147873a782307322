# Routing tracks of the colbus block: the technology LEF's pitches (x 0.48 um on the
# vertical layers' grid, y 0.42 um on the horizontal layers'), offset 0 from the die
# origin, so that every row cell pin access point (x = 0.48 k, y = 0.42 j in the cell)
# lies on a track when the core origin is on both grids. TopMetal1 and TopMetal2 carry
# only the power grid and keep the platform's tracks.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
