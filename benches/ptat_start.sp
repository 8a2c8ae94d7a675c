* ---------------------------------------------------------------------------
* ptat_start.sp  PTAT start-up from a supply ramp
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------

.option reltol=1e-4

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

.param tramp   = 1e-5
.param tsettle = 1.5e-3
.param rsupply = 10
.csparam tstop = {tramp + tsettle}
.csparam tstep = {(tramp + tsettle) / 20000}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* The dc value serves the operating point, the ramp the transient.
vsupply  vsupply 0   dc {vdd} pwl(0 0 {tramp} {vdd})
rsupply  vsupply vdd {rsupply}

* antenna side of the match holds RF at ground
rantenna rf 0 50

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------

.include $ROOT/spice/detector.spice

xptat     vdd 0 vcm vbn vbp irep ptat
xdetector rf vcm irep vbn vedp vedn 0 detector

* bba input capacitors
xload_p   vedp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xload_n   vedn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* bias consumers, twelve nfet units and four pfet units
xuse_n    vdd vbn 0 0   sky130_fd_pr__nfet_01v8 w=12 l=4 nf=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xuse_p    0   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xuse_cm   0   vcm 0 0   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

.control
let core_op = 0
let vdd_op  = 0
save v(vdd) v(xptat.nsrc)
op
let const.core_op = v(xptat.nsrc)
let const.vdd_op  = v(vdd)

tran $&tstep $&tstop
let core    = v(xptat.nsrc)
let last    = length(core) - 1
let vfinal  = v(vdd)[last]
let v90     = 0.9 * vfinal
meas tran tsupply when v(vdd)=$&v90 rise=1

* last sample outside 10 % of the final current
let core_final = core[last]
let outside    = abs(core / core_final - 1) gt 0.1
let tlast      = vecmax(time * outside)
let settle     = tlast - tsupply
if settle < 0
  let settle = 0
end
let settle_us   = settle * 1e6
let final_ratio = core_final / const.core_op
print settle_us
print final_ratio
.endc

.end
