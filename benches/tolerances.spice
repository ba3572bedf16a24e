* TOLERANCES OF THE DECKS IN WHICH THE LATCH DECIDES
.options reltol=1e-3 vntol=1e-6 abstol=1e-12
.csparam decide_step=20e-9
