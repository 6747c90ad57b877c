* wire loads as each corner sets them
.param wire_scale = 1
