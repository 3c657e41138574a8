Delay-cell start-up held in a false state
=========================================

The first start-up device of the beta multiplier ran from vbp to vbn. At ss and -40 C,
vbp sits below vbn, so the kick device stayed on and held both nodes at 0.55 V, a stable
state with no bias current.

Fix: the kick device now pulls vbp to VSS only, which cannot tie the two nodes together.
Seen in a scratch start-up run at the slow corner (schematic).
