* TOLERANCES OF THE DECKS IN WHICH THE LATCH DECIDES
* reltol=1 in a comment is left alone
.options reltol=1e-5 vntol=1e-8 abstol=1e-12
.csparam decide_step=20e-9
