# Stage 2 and 3 cascode
source layout/draw.tcl
source layout/stage.tcl
build cascode draw_stage
