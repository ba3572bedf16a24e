* TOLERANCES OF THE DECKS IN WHICH THE LATCH DECIDES
* The ngspice defaults, written out.
.options reltol=1e-3 vntol=1e-6 abstol=1e-12
