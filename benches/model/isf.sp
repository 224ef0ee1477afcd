* dco impulse sensitivity: charge kicks into tank_p and tail pushing
* ==============================================================================
* isf.sp: kick and push sources on the DCO testbench
* ==============================================================================
* The bench writes the kick times into ikick. The reference run keeps every kick
* at zero charge (kick=0), so both runs share the breakpoints of the source and
* take the same time steps up to the first kick.

.param kick=0 push=0

* ------------------------------------------------------------------ kicks
ikick   0       tank_p      pwl(0 0)

* ------------------------------------------------------------------ tail push
* Current into the tail node takes the same current from the pair.
ipush   vdda    xdco.tail   dc {push}

.options method=trap
