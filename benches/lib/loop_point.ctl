*ng_script
* ----------------------------------------------------------------------------
* loop_point.ctl : loop gain at one break, Middlebrook double injection
* ----------------------------------------------------------------------------
* The deck sets lp_load, lp_break, lp_v and lp_i (the break's injection
* parameters), lp_a and lp_b (the nodes before and after the series source)
* and lp_source. Tv = -v(a)/v(b) with the voltage source, Ti = -i(a->b)/i(b)
* with the current source into b, and T = (Tv Ti - 1)/(Tv + Ti + 2). The loop
* gain goes to loop_<break>_<load>.dat.

alterparam iload = $lp_load
alterparam $lp_v = 1
alterparam $lp_i = 0
reset
ac dec 10 10 100meg
let lp_tv = -v($lp_a) / v($lp_b)
set lp_tv_plot = "$curplot"

alterparam $lp_v = 0
alterparam $lp_i = 1
reset
ac dec 10 10 100meg
let lp_ti = i($lp_source) / (1 - i($lp_source))
let lp_tv = {$lp_tv_plot}.lp_tv
let tloop = (lp_tv * lp_ti - 1) / (lp_tv + lp_ti + 2)
wrdata loop_{$lp_break}_{$lp_load}.dat tloop

alterparam $lp_i = 0
