# Routing tracks of the kit's sky130 pitches.  The ik16site row (5.44 um = 16 x 0.34)
# keeps every cell pin on them in R0 and MX rows: li1/met2 x on 0.23 + k*0.46,
# li1/met1 y on 0.17 + k*0.34 (5.44 - 0.17 - k*0.34 is again on that grid).
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
