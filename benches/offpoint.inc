* ----------------------------------------------------------------------------
* offpoint.inc : starting guess for benches that start disabled
* ----------------------------------------------------------------------------
* The start-up and quiescent-current transients begin with EN low, or with
* VDDA at 0, where the pass gate sits at VDDA and OUT is discharged. From
* 0 V on every node Newton turned the pass device fully on, the matrix went
* singular at rppd chain nodes of the extracted core, and ngspice's transient
* fallback failed (tt, 85 C). The guess is that disabled state; the trim
* search's DC sweep still converges from it.
.nodeset v(xdut.g)={vdda_0} v(out)=0
