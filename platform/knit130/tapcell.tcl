# knit130 well taps: a tap cell at both row ends, then taps inside each row
# in a checkerboard (alternate rows offset by half the distance), so that no
# diffusion is more than 15 um from its tap (LU.2/LU.3).
place_endcaps -left_edge $::env(TAP_CELL_NAME) -right_edge $::env(TAP_CELL_NAME)
place_tapcells -master $::env(TAP_CELL_NAME) -distance @TAP_DISTANCE@
