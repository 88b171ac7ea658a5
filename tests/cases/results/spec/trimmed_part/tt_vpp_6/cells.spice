* The cells of bench trimmed_part
* weylift_levelup, extracted by Magic
* weylift_outpair, extracted by Magic
.subckt weylift_levelup A B
.ends
