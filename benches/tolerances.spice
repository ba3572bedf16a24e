* TOLERANCES OF THE DECKS IN WHICH THE LATCH DECIDES
* A decision turns on microvolts at the OTA's input. The ngspice defaults (reltol 1e-3, vntol
* 1 uV) moved the decision threshold by up to a third of a trim step on mismatch seeds at
* ss_cold, and these values are the loosest that hold it within 0.01 step. decide_step is the
* largest time step of the decks that integrate and compare.
.options reltol=1e-4 vntol=1e-7 abstol=1e-12
.csparam decide_step=20e-9
