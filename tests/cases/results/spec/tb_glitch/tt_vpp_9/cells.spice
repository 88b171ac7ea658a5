* The cells of bench tb_glitch
* weylift_levelup, extracted by Magic
.subckt weylift_levelup A B
* weylift_oneshot, extracted by Magic
.ends
* weylift_outpair, extracted by Magic
.SUBCKT weylift_outpair A B
.ENDS
* weylift_translator
.subckt weylift_translator A B
.ends
