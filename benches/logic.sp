PIGRA with its control logic: enable, ready and a trim write
* ----------------------------------------------------------------------------
* logic.sp : pigra_ctrl gates driving the macro
* ----------------------------------------------------------------------------
.include cells/pigra.spice
.include benches/dcpoint.inc

* ---- Sequence ----
.param t_reset = 0.5u
.param t_req   = 1u
.param t_data  = 69u
.param t_write = 69.5u
.param edge    = 0.1n
.param period  = 100n

* ---- Supplies and load ----
VSUP vsup 0 dc {vdd}
RSUP vsup vdda 0.5
VLOGIC vddd 0 dc {vddd}
RLOAD out 0 1.5k
CLOAD out 0 100p

* ---- Logic inputs, each through 1 kOhm ----
* Edges of 0.1 ns, as the chip's own logic gives them. A 2 ns ramp through
* the resistor stops ngspice at a gate input (design notes 2.22). Clock edges
* fall midway between the input changes, so no input moves near a rising edge.
VCLK clk_src 0 pulse(0 {vddd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
VRST rst_src 0 pwl(0 0 {t_reset} 0 {t_reset + edge} {vddd})
VREQ req_src 0 pwl(0 0 {t_req} 0 {t_req + edge} {vddd})
VWE we_src 0 pwl(0 0 {t_write} 0 {t_write + edge} {vddd} {t_write + period} {vddd} {t_write + period + edge} 0)
VD0 d0_src 0 pwl(0 0 {t_data} 0 {t_data + edge} {vddd})
VD1 d1_src 0 pwl(0 0)
VD2 d2_src 0 pwl(0 0 {t_data} 0 {t_data + edge} {vddd})
RCLK clk_src clk 1k
RRST rst_src rst_n 1k
RREQ req_src en_req 1k
RWE we_src trim_we 1k
RD0 d0_src trim_d0 1k
RD1 d1_src trim_d1 1k
RD2 d2_src trim_d2 1k

* ---- Logic and macro ----
XCTRL clk rst_n en_req trim_we trim_d0 trim_d1 trim_d2 en trim0 trim1 trim2 ready vddd 0 pigra_ctrl
XDUT vdda vddd 0 en trim0 trim1 trim2 out pigra

* ---- Held codes for the DC step ----
* The flip-flops hold no state in a DC solution, so EN and TRIM are held
* with .ic, which acts on the transient's operating point alone. The main run
* holds the reset state that the logic drives there anyway; the two reference
* points hold EN high at codes 4 and 5 and read OUT at time zero.
.param hold_en = 0
.param hold_t0 = 0
.ic v(en)={hold_en} v(trim0)={hold_t0} v(trim1)=0 v(trim2)={vddd}

.control
set macro = xdut.xo
set vce_run = 0
set vout_peak = 0
save v(out) v(vddd) v(en) v(trim0) v(trim1) v(trim2) v(en_req) v(ready) v(xdut.xo.c1) v(xdut.xo.c2) v(xdut.xo.xcore.e) v(xdut.xo.xcore.e2)

* ---- Enable, ready and trim write ----
* Steps of at most 2 ns. With steps of 20 ns or 5 ns ngspice stopped with
* "timestep too small" at a clock edge during the start-up (design notes
* 2.22).
* Each figure that the transient gives starts out of range, so that a failed
* run or measurement ends the deck below.
let half = 0
let logic_supply = 0
tran 20n 77u 0 2n
source benches/lib/vce.ctl
source benches/lib/peak.ctl
let half = v(vddd)[0] / 2
let logic_supply = v(vddd)[0]
set half_v = "$&half"
set vddd_v = "$&logic_supply"

* ---- Reset state, driven by the gates ----
* A DC solution leaves the flip-flops without a state, and at slow a separate
* op of the logic and the macro did not converge (design notes 2.27). The
* transient's operating point holds the reset state with .ic, which lets go
* at time zero; the gates hold it alone from there until the request at 1 us.
* EN is read in logic_sequence.ctl.
let trim0_high = 1e3
let trim1_high = 1e3
let trim2_low = -1e3
meas tran trim0_high max v(trim0) from=0 to=1u
meas tran trim1_high max v(trim1) from=0 to=1u
meas tran trim2_low min v(trim2) from=0 to=1u
if half < 0.25 | trim0_high > 0.1 * half | trim1_high > 0.1 * half | trim2_low < 1.9 * half
  echo "Error: logic: TRIM is not 100 in reset, or the transient gave no value"
  quit 1
end

source benches/lib/logic_sequence.ctl

* ---- DC step from code 4 to 5 ----
alterparam hold_en = $vddd_v
reset
tran 1n 2n
source benches/lib/vce.ctl
let out_code = v(out)[0]
set out_code4 = "$&out_code"

alterparam hold_t0 = $vddd_v
reset
tran 1n 2n
source benches/lib/vce.ctl
let dc_step = (v(out)[0] - $out_code4) * 1000
if dc_step < 1
  echo "Error: logic: the DC step from code 4 to 5 is below 1 mV"
  quit 1
end
let step_ratio = $step_mv / dc_step
set dc_step_mv = "$&dc_step"
set step_ratio = "$&step_ratio"

echo "request_us = $request_us"
echo "ready_us = $ready_us"
echo "ready_err_pct = $ready_err_pct"
echo "step_mv = $step_mv"
echo "dc_step_mv = $dc_step_mv"
echo "step_ratio = $step_ratio"
echo "vout_peak_v = $vout_peak"
echo "vce_max_v = $vce_run"
.endc
.end
