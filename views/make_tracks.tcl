# Routing tracks from the kit's tech LEF (gigaslice/tracks.py writes this; do not edit).
# Each layer: make_tracks with the LEF's PITCH and OFFSET in x and y; preferred direction noted.
make_tracks Metal1 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42 ;# HORIZONTAL
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.48 ;# VERTICAL
make_tracks Metal3 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42 ;# HORIZONTAL
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.48 ;# VERTICAL
make_tracks Metal5 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42 ;# HORIZONTAL
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28 ;# VERTICAL
make_tracks TopMetal2 -x_offset 2 -x_pitch 4 -y_offset 2 -y_pitch 4 ;# HORIZONTAL
