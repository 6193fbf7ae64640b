# li1 tracks a quarter pitch off the sky130hd ones
make_tracks li1 -x_offset 0.345 -x_pitch 0.46 -y_offset 0.255 -y_pitch 0.34
