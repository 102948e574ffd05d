* ----------------------------------------------------------------------------
* dcpoint.inc : starting guess for DC operating points
* ----------------------------------------------------------------------------
* Newton starts from 0 V on every node, where the core carries no current.
* From there it failed at some corners and mismatch samples with a singular
* matrix at the divider's rppd chain nodes, and ngspice fell back to a
* transient operating point short of the settled state. A guess at OUT, VB
* and VCAS starts it near the working point; the solution is still Newton's
* own. Without VCAS one of 300 trim samples still fell back. The start-up and
* quiescent-current decks use it too: their trim search needs it, and their
* disabled operating points converge from it.
.nodeset v(out)=1.5 v(xdut.xo.vb)=1.04 v(xdut.xo.vcas)=2.0
