# Stage 1 cascode, with the input tank capacitor
source layout/draw.tcl
source layout/stage.tcl
build cascode_in draw_stage
