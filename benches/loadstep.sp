PIGRA load step: dip and release peak against load capacitance and edge
* ----------------------------------------------------------------------------
* loadstep.sp : 0.1 to 5 mA load steps at 47, 100 and 220 pF
* ----------------------------------------------------------------------------
* The load rises from 0.1 to 5 mA at 20 us and falls back at 50 us, both
* edges linear over edge. Each load capacitance steps the edge from 5 us down
* to 100 ns and prints the fastest edge that keeps OUT within 1.65 V.
.include benches/drivers.inc
.include benches/dcpoint.inc

.param cload = 100p
.param edge  = 100n

XDUT vdda vddd 0 en trim0 trim1 trim2 out pigra
CLOAD out 0 {cload}
RLOAD out 0 {rload}

* ---- Step of 4.9 mA over the 0.1 mA load ----
* zero at every DC point and through the trim search's 10 us transients
ISTEP out 0 pwl(0 0 20u 0 {20e-6 + edge} 4.9m 50u 4.9m {50e-6 + edge} 0)

.control
set macro = xdut.xo
set vce_run = 0
set ls_up = 20e-6
set ls_down = 50e-6
set ls_stop = 80e-6
set ls_limit = 1.65
source benches/lib/trim_search.ctl
save v(out) v(xdut.xo.c1) v(xdut.xo.c2) v(xdut.xo.xcore.e) v(xdut.xo.xcore.e2)

alterparam iload = 100u
foreach ls_cload 47p 100p 220p
  alterparam cload = $ls_cload
  set ls_edge_ok = none
  set ls_chain = 1
  foreach ls_edge 5u 2u 1u 500n 200n 100n
    alterparam edge = $ls_edge
    reset
    tran 20n 80u
    source benches/lib/vce.ctl
    source benches/lib/loadstep.ctl
    echo "loadstep cload=$ls_cload edge=$ls_edge dip_mv=$ls_dip_mv peak_v=$ls_peak_v"
  end
  echo "loadstep_edge cload=$ls_cload edge_ok=$ls_edge_ok"
end

echo "trim_code = $trim_best"
echo "vce_max_v = $vce_run"
.endc
.end
