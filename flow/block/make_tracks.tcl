# Routing tracks of uts_block (ORFS MAKE_TRACKS, in place of the platform's make_tracks.tcl).
# The pitches are the kit's technology LEF's own (sg13g2_tech.lef: PITCH 0.42 on the
# horizontal Metal1/3/5, 0.48 on the vertical Metal2/4, OFFSET 0); the platform's file
# has them the other way round (vertical tracks every 0.42, horizontal every 0.48), a
# grid that does not repeat with the 0.48 x 3.78 CoreSite. The router's pin access
# (pin_access in 5_1_grt, again in detailed_route) works once per master, orientation
# and offset to the tracks: on the platform's grid the block's 201 instances fell into
# 165 such classes (75 s of pin access on 2 cores), on this one into 56 (30 s): every
# site and every row sees the same grid (0.48 = the site, 3.78 = 9 x 0.42), and every
# signal pin of our cells spans a vertical track (x = 0.48k, docs/slice.md). The
# non-preferred directions and TopMetal1/2 as the platform has them.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 3.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
