* akamet_core: latch, injection array and stop detectors

.subckt akamet_core vdd vss eq eqb inj tcode9 tcode8 tcode7 tcode6 tcode5 tcode4 tcode3 tcode2 tcode1 tcode0
+ start startb q qb bit stop
xlatch vdd vss eq eqb start startb q qb akamet_latch
xarray vdd vss eq inj tcode9 tcode8 tcode7 tcode6 tcode5 tcode4 tcode3 tcode2 tcode1 tcode0 q qb akamet_injarray
xstop vdd vss q qb bit stop akamet_stopdet
.ends akamet_core
