* ----------------------------------------------------------------------------
* pigra_prereg.spice : pre-regulator from VIN to VPRE
* ----------------------------------------------------------------------------

* ---- Pre-regulator with its loop break brought out ----
* GA is the amplifier's output and GP the pass gate. The loop bench opens
* them; pigra_prereg below ties them.
.subckt pigra_prereg_open VIN VDDD VSS EN VPRE GA GP

XRAIL VIN VSSH VCN VSS pigra_pre_rail
XLS   VDDD VIN VSSH VCN VSS EN ENH_P ENB_P ENH_N ENB_N pigra_pre_ls
XREF  VIN VSSH VCN VSS VREFP ENH_P ENB_P ENH_N ENB_N pigra_pre_ref
XAMP  VIN VSSH VCN VPRE VFB VREFP GA VSS ENH_P ENB_P ENH_N ENB_N pigra_pre_amp
XPASS VIN VSSH VPRE GP VFB VSS ENH_P ENB_P ENH_N ENB_N pigra_pre_pass

* ---- Routing between the blocks ----
* Not drawn yet: estimated loads for whole nets
CWSSH  VSSH  VSS 40f
CWCN   VCN   VSS 20f
CWREF  VREFP VSS 20f
CWFB   VFB   VSS 10f
CWGA   GA    VSS 20f
CWGP   GP    VSS 40f
CWENHP ENH_P VSS 30f
CWENBP ENB_P VSS 30f
CWENHN ENH_N VSS 20f
CWENBN ENB_N VSS 20f

.ends pigra_prereg_open

.subckt pigra_prereg VIN VDDD VSS EN VPRE
XO VIN VDDD VSS EN VPRE G G pigra_prereg_open
.ends pigra_prereg
