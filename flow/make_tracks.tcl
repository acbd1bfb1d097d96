# Routing tracks up to M5

# Lay no tracks above M5
# Each detailed-routing window's grid takes the lines of every layer's tracks, routed or not, so
# tracks above the top routing layer only add nodes to the searches on M2 and M3.

# M4 and M5 at twice the kit's pitch
# Their lines stay on the kit's 24 nm grid for M4 and M5 edges; they carry a few percent of the
# wire, and each line dropped is a node row less in every window.
make_tracks M5 -x_offset 0.012 -x_pitch 0.096 -y_offset 0.012 -y_pitch 0.096
make_tracks M4 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.012 -y_pitch 0.096

# M3's cross lines on M2 tracks
# M3 takes no wire across its direction, so its cross lines off the M2 tracks only add nodes.
make_tracks M3 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.045 -y_pitch 0.270

# The kit's M2: seven tracks in each 0.27 um row
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.045 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.081 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.117 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.153 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.189 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.225 -y_pitch 0.270
make_tracks M2 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.270 -y_pitch 0.270

# The kit's M1
make_tracks M1 -x_offset 0.009 -x_pitch 0.036 -y_offset 0.009 -y_pitch 0.036
