* ----------------------------------------------------------------------------
* dcpoint.inc : starting guess for the variant's DC operating points
* ----------------------------------------------------------------------------
* The macro's own guess, one level down, and VPRE at its regulated value
.nodeset v(out)=1.5 v(xdut.xw.xm.vb)=1.04 v(xdut.xw.xm.vcas)=2.0 v(xdut.xw.vpre)=3.0
