PIGRA with its control logic's gates in Icarus: enable, ready and a trim write
* ----------------------------------------------------------------------------
* logic_cosim.sp : pigra_ctrl's routed gates driving the macro
* ----------------------------------------------------------------------------
* The stock flow's routed netlist of pigra_ctrl, clock buffers included, runs
* in Icarus on the kit's Verilog cell models, inside ngspice's d_cosim; make
* netlists compiles it. Its outputs reach EN and TRIM through the kit's
* sg13g2_buf_1 in transistors on VDDD, the drive of the logic's last gates.
* The same sequence with the gates in transistors is benches/logic.sp. Icarus
* runs once in an ngspice process, so the deck holds one transient.

* KLU runs this deck in under half the default solver's time. OUT settles
* up to 0.1 mV lower under it, well inside reltol.
.option klu
.include cells/pigra.spice
.include benches/dcpoint.inc

* ---- Sequence ----
.param t_reset = 0.5u
.param t_req   = 1u
.param t_data  = 69u
.param t_write = 69.5u
.param edge    = 2n
.param period  = 100n
.param t_en    = {t_req + 1.5 * period}

* ---- Supplies and load ----
VSUP vsup 0 dc {vdd}
RSUP vsup vdda 0.5
VLOGIC vddd 0 dc {vddd}
RLOAD out 0 1.5k
CLOAD out 0 100p

* ---- Clock ----
* A NOR gate fed back through its own delay makes the clock in the event
* domain, where its edges cost the analog solver no time points. It starts
* when VRUN crosses VDDD/2 and rises at 52 ns and every 100 ns after, midway
* between the input changes.
VRUN clk_run 0 pwl(0 0 {edge} {vddd})
ARUN [clk_run] [run_d] to_gates
ACLK [~run_d clk_d] clk_d clock_ring
.model clock_ring d_nor(rise_delay={period / 2} fall_delay={period / 2})

* ---- Logic inputs ----
VRST rst_n 0 pwl(0 0 {t_reset} 0 {t_reset + edge} {vddd})
VREQ en_req 0 pwl(0 0 {t_req} 0 {t_req + edge} {vddd})
VWE trim_we 0 pwl(0 0 {t_write} 0 {t_write + edge} {vddd} {t_write + period} {vddd} {t_write + period + edge} 0)
VD0 trim_d0 0 pwl(0 0 {t_data} 0 {t_data + edge} {vddd})
VD1 trim_d1 0 pwl(0 0)
VD2 trim_d2 0 pwl(0 0 {t_data} 0 {t_data + edge} {vddd})

* ---- Logic: gates in Icarus, output cells in transistors ----
* One threshold at VDDD/2, so that no input edge reaches the gates as unknown.
.model to_gates adc_bridge(in_low={0.5 * vddd} in_high={0.5 * vddd})
.model from_gates dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.model ctrl_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pigra_ctrl_pins.vvp"]
AIN [rst_n en_req trim_we trim_d0 trim_d1 trim_d2] [rst_d req_d we_d d0_d d1_d d2_d] to_gates
ACTRL [clk_d rst_d req_d we_d d0_d d1_d d2_d] [en_d t0_d t1_d t2_d ready_d] ctrl_gates
AOUT [en_d t0_d t1_d t2_d ready_d] [en_g t0_g t1_g t2_g ready] from_gates
XBEN en en_g vddd 0 sg13g2_buf_1
XBT0 trim0 t0_g vddd 0 sg13g2_buf_1
XBT1 trim1 t1_g vddd 0 sg13g2_buf_1
XBT2 trim2 t2_g vddd 0 sg13g2_buf_1

* ---- Macro ----
XDUT vdda vddd 0 en trim0 trim1 trim2 out pigra

* ---- Reference macro at code 5 ----
* A second macro on its own supply and load, enabled by a kit buffer with
* TRIM held at 101, gives the output that the trim write must reach.
* Its enable ramps over the clock edge on which the synchroniser raises EN,
* so the solver meets EN with the short steps that follow a breakpoint.
* Entering EN's rise from a long step, ngspice often stopped with "timestep
* too small" in an npn13G2 of XDUT.
VSUPR vsupr 0 dc {vdd}
RSUPR vsupr vddar 0.5
RLOADR outr 0 1.5k
CLOADR outr 0 100p
VENR enr_src 0 pwl(0 0 {t_en} 0 {t_en + edge} {vddd})
RENR enr_src enr_in 1k
XBENR enr enr_in vddd 0 sg13g2_buf_1
XBT0R t0r vddd vddd 0 sg13g2_buf_1
XBT1R t1r 0 vddd 0 sg13g2_buf_1
XBT2R t2r vddd vddd 0 sg13g2_buf_1
XREF vddar vddd 0 enr t0r t1r t2r outr pigra

* ---- Reset state at the operating point ----
* Icarus has not run at the operating point, so the reset state that the
* gates drive from time zero is held there with .ic.
.ic v(en)=0 v(trim0)=0 v(trim1)=0 v(trim2)={vddd}

.control
set macro = xdut.xo
* XSPICE drops trtol to 1 in a deck with A devices; xtrtol keeps the 7 that
* every other bench of the macro runs with.
set xtrtol = 7
set vce_run = 0
set vout_peak = 0
save v(out) v(outr) v(vddd) v(en) v(trim0) v(trim1) v(trim2) v(en_req) v(ready) v(xdut.xo.c1) v(xdut.xo.c2) v(xdut.xo.xcore.e) v(xdut.xo.xcore.e2)

* ---- Enable, ready and trim write ----
* A longer step ceiling than 20 ns lifts the start-up's Vce peak, by 1.3 mV
* at 100 ns.
tran 20n 77u 0 20n
source benches/lib/vce.ctl
source benches/lib/peak.ctl
let half = v(vddd)[0] / 2
set half_v = "$&half"

* ---- Reset state at the transient's operating point ----
let reset_wrong = abs(v(en)[0]) + abs(v(trim0)[0]) + abs(v(trim1)[0]) + abs(v(vddd)[0] - v(trim2)[0])
if reset_wrong > 0.1 * half
  echo "Error: logic: EN and TRIM are not 0 and 100 in reset"
  quit 1
end

source benches/lib/logic_sequence.ctl
let out_ref = -1
meas tran out_ref avg v(outr) from=75u to=77u
if out_ref < 1
  echo "Error: logic: the reference macro's output was not measured"
  quit 1
end
let ref_step = (out_ref - out_before) * 1000
if ref_step < 1
  echo "Error: logic: the reference step from code 4 to 5 is below 1 mV"
  quit 1
end
let step_ratio = (out_after - out_before) * 1000 / ref_step
let write_err = (out_after - out_ref) * 1000
set ref_step_mv = "$&ref_step"
set step_ratio = "$&step_ratio"
set write_err_mv = "$&write_err"

echo "request_us = $request_us"
echo "ready_us = $ready_us"
echo "ready_err_pct = $ready_err_pct"
echo "step_mv = $step_mv"
echo "ref_step_mv = $ref_step_mv"
echo "step_ratio = $step_ratio"
echo "write_err_mv = $write_err_mv"
echo "vout_peak_v = $vout_peak"
echo "vce_max_v = $vce_run"
.endc
.end
