kit probe control -- @TITLE@
* A fixed seed, then the kit's redraw (mc_source or reset): the draw made
* while the circuit first loads is not repeatable.
.control
setseed @SEED@
source @CIRCUIT@
@REDRAW@
@CONTROL@
quit
.endc
