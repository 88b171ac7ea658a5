* The cells of bench tb_static
.subckt weylift_oneshot A B
* weylift_levelup, extracted by Magic
.ends
