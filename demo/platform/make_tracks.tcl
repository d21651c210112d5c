# Metal1 and Metal3 on the template's 0.42 um tracks, which divide the 5.04 um row, and Metal2 and
# Metal4 through the centre of every 0.48 um site
set core [ord::get_db_core]
set x0 [ord::dbu_to_microns [$core xMin]]
set y0 [ord::dbu_to_microns [$core yMin]]
make_tracks Metal1 -x_offset [expr {$x0 + 0.24}] -x_pitch 0.48 -y_offset $y0 -y_pitch 0.42
make_tracks Metal2 -x_offset [expr {$x0 + 0.24}] -x_pitch 0.48 -y_offset $y0 -y_pitch 0.42
make_tracks Metal3 -x_offset [expr {$x0 + 0.24}] -x_pitch 0.48 -y_offset $y0 -y_pitch 0.42
make_tracks Metal4 -x_offset [expr {$x0 + 0.24}] -x_pitch 0.48 -y_offset $y0 -y_pitch 0.42
make_tracks Metal5 -x_offset [expr {$x0 + 0.24}] -x_pitch 0.48 -y_offset $y0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
