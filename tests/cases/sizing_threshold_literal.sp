* comparator trip point with its own threshold
.param threshold_high = 0.25
V1 inp 0 {threshold_high}
.end
