*ng_script
* ----------------------------------------------------------------------------
* psrr.ctl : supply rejection at 1 kHz and 100 kHz
* ----------------------------------------------------------------------------
* The deck sets macro to the macro's instance path.

set wr_singlescale
set wr_vecnames
set vce_run = 0
set op_dev_mv = 0
set op_index = -1
source benches/lib/trim_search.ctl

alterparam iload = 5m
alterparam sup_ac = 1
reset
op
source benches/lib/vce.ctl
source benches/lib/op_check.ctl
ac dec 20 10 10meg
wrdata psrr.dat vdb(out)
meas ac gain_1k find vdb(out) at=1k
meas ac gain_100k find vdb(out) at=100k
let psrr_1k = -gain_1k
let psrr_100k = -gain_100k
echo "psrr_1k_db = $&psrr_1k"
echo "psrr_100k_db = $&psrr_100k"
echo "vce_max_v = $vce_run"
echo "op_dev_mv = $op_dev_mv"
