* Mixer trim span on two copies, reltol 1e-5
* These options follow the header's, so they take its place for this deck.
.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.include benches/twotone_pair.sp
