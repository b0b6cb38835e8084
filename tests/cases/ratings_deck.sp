Ratings case: a deck around a top cell of two blocks

Vsup vcc 0 1.2
Xtop tp tn vcc 0 vtune b0 kaods_top
.end
