* ---------------------------------------------------------------------------
* threshold.sp  Threshold time constant at both chip rates
* ---------------------------------------------------------------------------

*----------------------------------------------------------------------------
* OPTIONS
*----------------------------------------------------------------------------

.option gmin=1e-15

*----------------------------------------------------------------------------
* PARAMETERS
*----------------------------------------------------------------------------

.param r_source = 100k
.param v_step   = 5m
.param t_step   = 200u
.param t_edge   = 1u
.param rate     = 0

*----------------------------------------------------------------------------
* SOURCES
*----------------------------------------------------------------------------

VDD   VDD  0   {vdd}
VSS   VSS  0   0

* bias, with the detector's replica as the load of IREP
XPTAT VDD  VSS VCM VBN VBP IREP ptat
XMREP IREP IREP VCM VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* small step at VOAMP, inside the transconductor's linear range, through
* an estimate of the bba's output resistance
VSIG  SRC  VCM PWL(0 0 {t_step} 0 {t_step + t_edge} {v_step})
RSRC  SRC  VOAMP {r_source}
CSRC  VOAMP VSS 30f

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

.save v(XCMP.VTHR)

.control
set num_threads=1

* 1 kb/s, 2000 chips a second
tran 10u 30m
meas tran vthr_start find v(XCMP.VTHR) at=190u
meas tran vthr_end   find v(XCMP.VTHR) at=29.9m
let vthr_63 = vthr_start + 0.632 * (vthr_end - vthr_start)
meas tran t63_rate0 when v(XCMP.VTHR)=vthr_63 rise=1
let tau_chips_rate0 = (t63_rate0 - 200u) * 2000
print tau_chips_rate0

* 8.192 kb/s, 16384 chips a second
alterparam rate = 1
reset
tran 2u 4m
meas tran vthr_start find v(XCMP.VTHR) at=190u
meas tran vthr_end   find v(XCMP.VTHR) at=3.99m
let vthr_63 = vthr_start + 0.632 * (vthr_end - vthr_start)
meas tran t63_rate1 when v(XCMP.VTHR)=vthr_63 rise=1
let tau_chips_rate1 = (t63_rate1 - 200u) * 16384
print tau_chips_rate1
.endc

.end
