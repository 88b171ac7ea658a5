* The cells of bench trimmed_part
* weylift_oneshot
.subckt weylift_oneshot A B
.ends
