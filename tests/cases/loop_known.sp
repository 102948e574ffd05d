Loop probe known answer
* ----------------------------------------------------------------------------
* loop_known.sp : two-pole loop with loaded break point
* ----------------------------------------------------------------------------
* T(s) = A Rl/(Rs + Rl) / ((1 + s/w1)(1 + s/w2)), with w1 = 1/(R1 C1) and
* w2 = (Rs + Rl)/(Rs Rl Cl). Rs and Rl are alike, so voltage injection alone
* would be wrong by the loading.
.param iload = 0
.param probe_v = 0
.param probe_i = 0

* ---- Driver: inverting gain behind Rs ----
EGAIN drive 0 pole 0 -1000
RS drive lp_a 10k

* ---- Break point ----
VLP lp_b lp_a dc 0 ac {probe_v}
ILP 0 lp_b dc 0 ac {probe_i}

* ---- Load and first pole ----
RL lp_b 0 10k
CL lp_b 0 10p
EBUF buf 0 lp_b 0 1
R1 buf pole 1k
C1 pole 0 1u

.control
set wr_singlescale
set wr_vecnames
set lp_break = x
set lp_v = probe_v
set lp_i = probe_i
set lp_a = lp_a
set lp_b = lp_b
set lp_source = vlp
* foreach keeps the tag as written; set would turn 0u into 0
foreach lp_load 0u
  source benches/lib/loop_point.ctl
end
.endc
.end
