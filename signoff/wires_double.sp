* every wire load doubled
.param wire_scale = 2
