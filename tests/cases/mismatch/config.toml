# Cells of the mismatch summary tests, one of them drawn
[[cell]]
name = "emedac_dac"
layout = "build/layout/emedac_dac.gds"
parasitics = "c"
