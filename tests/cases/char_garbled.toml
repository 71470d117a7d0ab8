[grid
slew_ns = [0.0186
