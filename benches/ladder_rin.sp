* ---------------------------------------------------------------------------
* ladder_rin.sp  Input resistance drift of the drawn ladder core
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Options
* ---------------------------------------------------------------------------

.option reltol=1e-4

* ---------------------------------------------------------------------------
* Parameters
* ---------------------------------------------------------------------------

.param fcarrier  = 433e6
.param rsource   = 50
.param rsupply   = 10
.csparam carrier_hz = {fcarrier}
.csparam source_ohm = {rsource}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

vsupply  vsupply 0    dc {vdd}
rsupply  vsupply vdd  {rsupply}
vrf      nsource 0    dc 0 ac 1
rrf      nsource rf   {rsource}

* ---------------------------------------------------------------------------
* DUT
* ---------------------------------------------------------------------------

* The ladder cell is the only listed cell here, so its parents come in as
* schematics: the replica is fed from the PTAT as in the macro.
.include $ROOT/spice/ptat.spice
.include $ROOT/spice/detector.spice

xptat     vdd 0 vcm vbn vbp irep ptat
xdetector rf vcm irep vbn vedp vedn 0 detector

* bba input capacitors
xload_p   vedp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xload_n   vedn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ---------------------------------------------------------------------------
* Measures
* ---------------------------------------------------------------------------

.control
set temps = ( -40 -20 0 27 50 85 )
let rin_all   = vector(6)
let cin_all   = vector(6)
let index     = 0
let reference = -1

foreach tc $temps
  set temp = $tc
  ac lin 1 $&carrier_hz $&carrier_hz
  let yin = ((v(nsource) - v(rf)) / const.source_ohm) / v(rf)
  let const.rin_all[const.index] = 1 / real(yin)
  let const.cin_all[const.index] = imag(yin) / (2 * pi * const.carrier_hz)
  if $tc = 27
    let const.reference = const.index
  end
  let const.index = const.index + 1
end

setplot const
* A missing 27 C point leaves reference at -1 and voids the run.
if reference < 0
  echo "error: no 27 C point in the sweep"
  quit 1
end
let rin_ref    = rin_all[reference]
let drift      = abs(rin_all / rin_ref - 1) * 100
let drift_pct  = vecmax(drift)
let rin_kohm   = rin_ref / 1000
let pin_cap_ff = cin_all[reference] * 1e15
print rin_all
print drift_pct
print rin_kohm
print pin_cap_ff
.endc

.end
