* ---------------------------------------------------------------------------
* ratwake.spice  Analog top of the ratwake receiver
* ---------------------------------------------------------------------------

.subckt ratwake VDD VSS RF RATE EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CTRIM3 CTRIM2 CTRIM1 CTRIM0 DIN CLK DDIN

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

xptat       VDD VSS VCM VBN VBP IREP ptat

* ---------------------------------------------------------------------------
* Signal path
* ---------------------------------------------------------------------------

xdetector   RF VCM IREP VBN VEDP VEDN VSS detector
xbba        VDD VSS VEDP VEDN VCM VBN VOAMP bba
xcomparator VDD VSS VOAMP VBN RATE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DIN comparator

* ---------------------------------------------------------------------------
* Clock recovery
* ---------------------------------------------------------------------------

xcdr        VDD VSS DIN EN RATE CTRIM3 CTRIM2 CTRIM1 CTRIM0 CLK DDIN cdr

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

* Estimates for the routes between blocks, a few tens of um each.
cw_vcm   VCM   VSS 8f
cw_vbn   VBN   VSS 8f
cw_vbp   VBP   VSS 4f
cw_irep  IREP  VSS 3f
cw_vedp  VEDP  VSS 3f
cw_vedn  VEDN  VSS 3f
cw_voamp VOAMP VSS 5f
cw_din   DIN   VSS 5f

.ends
