.subckt bitcell bl blb wl vvdd vnw vss
xtrue qb q wl bl vvdd vnw vss bitcell_half
xcomp q qb wl blb vvdd vnw vss bitcell_half
.ends
