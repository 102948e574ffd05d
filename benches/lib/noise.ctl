*ng_script
* ----------------------------------------------------------------------------
* noise.ctl : integrated output noise
* ----------------------------------------------------------------------------
* The deck sets macro to the macro's instance path.

set wr_singlescale
set wr_vecnames
set vce_run = 0
set op_dev_mv = 0
set op_index = -1
source benches/lib/trim_search.ctl

op
source benches/lib/vce.ctl
source benches/lib/op_check.ctl
noise v(out) vsup dec 20 10 100k

* the spectrum is the plot before the integrated one; their numbers
* follow the analyses before them
set noise_total = "$curplot"
setplot previous
wrdata noise.dat onoise_spectrum
setplot $noise_total
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
echo "vce_max_v = $vce_run"
echo "op_dev_mv = $op_dev_mv"
