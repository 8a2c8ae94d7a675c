* ---------------------------------------------------------------------------
* bba_loop.sp  Loop gain and closed-loop response of the bba
* ---------------------------------------------------------------------------

*----------------------------------------------------------------------------
* OPTIONS
*----------------------------------------------------------------------------

.option gmin=1e-15

*----------------------------------------------------------------------------
* PARAMETERS
*----------------------------------------------------------------------------

.param r_ladder    = 320k
.param c_pump      = 4p

*----------------------------------------------------------------------------
* SOURCES
*----------------------------------------------------------------------------

VDD   VDD  0   {vdd}
VSS   VSS  0   0

* bias, with the detector's replica as the load of IREP
XPTAT VDD  VSS VCM VBN VBP IREP ptat
XMREP IREP IREP VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ladder outputs, differential drive through their source resistance
VSIGP SRCP VCM DC 0 AC 0.5
VSIGN SRCN VCM DC 0 AC 0.5 180
RSRCP SRCP VEDP {r_ladder}
RSRCN SRCN VEDN {r_ladder}
CPMPP VEDP VSS {c_pump}
CPMPN VEDN VSS {c_pump}

* test current into the output for the feedback factor
IINJ  VSS  VOAMP DC 0 AC 0

* logic pins of the load
VRATE RATE 0   0
VTRM5 TRIM5 0  0
VTRM4 TRIM4 0  0
VTRM3 TRIM3 0  0
VTRM2 TRIM2 0  0
VTRM1 TRIM1 0  0
VTRM0 TRIM0 0  0

*----------------------------------------------------------------------------
* DUT
*----------------------------------------------------------------------------

XBBA  VDD VSS VEDP VEDN VCM VBN VOAMP bba

* next stage: comparator with its threshold transconductor
XCMP  VDD VSS VOAMP VBN RATE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DIN comparator
CDIN  DIN VSS 5f

*----------------------------------------------------------------------------
* MEASURES
*----------------------------------------------------------------------------

* The feedback loop is closed inside the cell, so it is opened by calculation:
* the OTA's gain comes from the driven run and the feedback factor from a
* current injected at the output, T = -(vo / vd)_drive * (vd / vo)_inject.

.save v(VOAMP) v(VEDP) v(VEDN) v(XBBA.XP) v(XBBA.XN)

.control
set num_threads=1
option sparse

* drive at the ladder outputs, from below the input paths' corner; the
* injected run uses the same points, since the loop divides the two
ac dec 40 0.1 10meg
let gcl     = v(VOAMP) / (v(VEDP) - v(VEDN))
let gcl_db  = db(gcl)
let a_ota   = v(VOAMP) / (v(XBBA.XP) - v(XBBA.XN))
meas ac gain_mid find gcl_db at=1k
let gain_3db = gain_mid - 3
meas ac f3db when gcl_db=gain_3db fall=last
meas ac highpass_hz when gcl_db=gain_3db rise=1
let gain_db       = gain_mid
let bandwidth_khz = f3db / 1e3
print gain_db
print bandwidth_khz
print highpass_hz

* inject at the output
alter @VSIGP[acmag] = 0
alter @VSIGN[acmag] = 0
alter @IINJ[acmag]  = 1
ac dec 40 0.1 10meg
let loop      = -ac1.a_ota * (v(XBBA.XP) - v(XBBA.XN)) / v(VOAMP)
let loop_mag  = mag(loop)
let loop_ph   = 180 / pi * cph(loop)
meas ac f_unity when loop_mag=1 fall=last
meas ac ph_unity find loop_ph at=f_unity
meas ac loop_dc find loop_mag at=100

let phase_margin_deg = 180 + ph_unity
let loop_unity_khz   = f_unity / 1e3
let loop_dc_db       = db(loop_dc)
print phase_margin_deg
print loop_unity_khz
print loop_dc_db
.endc

.end
