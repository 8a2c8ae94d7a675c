* ---------------------------------------------------------------------------
* threshold_loop.sp  Loop gain of the threshold follower
* ---------------------------------------------------------------------------

*----------------------------------------------------------------------------
* OPTIONS
*----------------------------------------------------------------------------

.option gmin=1e-15

*----------------------------------------------------------------------------
* PARAMETERS
*----------------------------------------------------------------------------

.param r_source = 100k
.param rate     = 0

*----------------------------------------------------------------------------
* SOURCES
*----------------------------------------------------------------------------

VDD   VDD  0   {vdd}
VSS   VSS  0   0

* bias, with the detector's replica as the load of IREP
XPTAT VDD  VSS VCM VBN VBP IREP ptat
XMREP IREP IREP VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VOAMP at its idle level through an estimate of the bba's output resistance
VSIG  SRC  VCM DC 0 AC 0
RSRC  SRC  VOAMP {r_source}
CSRC  VOAMP VSS 30f

* VTHR has no pin, so the test current enters the cell's own node
IINJ  VSS  XCMP.VTHR DC 0 AC 0

VRATE RATE 0   {rate * vdd}
VTRM5 TRIM5 0  0
VTRM4 TRIM4 0  0
VTRM3 TRIM3 0  0
VTRM2 TRIM2 0  0
VTRM1 TRIM1 0  0
VTRM0 TRIM0 0  0

*----------------------------------------------------------------------------
* DUT
*----------------------------------------------------------------------------

XCMP  VDD VSS VOAMP VBN RATE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DIN comparator

* next stage: a gate of the clock recovery
CDIN  DIN VSS 5f

*----------------------------------------------------------------------------
* MEASURES
*----------------------------------------------------------------------------

* The follower's feedback is a wire inside the cell, so the loop is opened by
* calculation: the transconductor's gain comes from the run driven at VOAMP
* and the feedback factor from a current injected at VTHR,
* T = -(vo / vd)_drive * (vd / vo)_inject with vd = VOAMP - VTHR.

.save v(VOAMP) v(XCMP.VTHR)

.control
set num_threads=1
option sparse

* drive at VOAMP
alter @VSIG[acmag] = 1
ac dec 40 10m 1meg
let a_gm = v(XCMP.VTHR) / (v(VOAMP) - v(XCMP.VTHR))

* inject at VTHR
alter @VSIG[acmag] = 0
alter @IINJ[acmag] = 1
ac dec 40 10m 1meg
let loop      = -ac1.a_gm * (v(VOAMP) - v(XCMP.VTHR)) / v(XCMP.VTHR)
let loop_mag  = mag(loop)
let loop_ph   = 180 / pi * cph(loop)
meas ac f_unity  when loop_mag=1 fall=last
meas ac ph_unity find loop_ph at=f_unity
meas ac loop_low find loop_mag at=20m

let phase_margin_deg = 180 + ph_unity
let loop_unity_hz    = f_unity
let loop_low_db      = db(loop_low)
print phase_margin_deg
print loop_unity_hz
print loop_low_db
.endc

.end
