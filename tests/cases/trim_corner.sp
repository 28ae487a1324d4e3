* stand-in corner header for the trim search tests
.include trim_corner.inc
.temp 125
.param vdd=3.0
