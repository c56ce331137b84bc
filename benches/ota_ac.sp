* ota_ac: OTA + SC CMFB + bias in the SC-integrator feedback network: DC gain, loop crossover and phase margin of the differential and common-mode loops in both clock phases
*
* Network per side (p1 = integrating phase, p2 = hold phase):
*   ci   1.96 pF (37 MIM units) from each output to the opposite summing node (outn -> xp, outp -> xn)
*   cs   0.80 pF from each summing node to vcm, present in p1 only (the integrator's sampling capacitor)
*   cx   0.40 pF from each summing node to ground (other paths), both phases; the OTA's own input capacitance adds
*   cl   0.80 pF from each output to vcm in p1 only (the next stage's sampling capacitor)
*   clx  0.40 pF from each output to ground, both phases; the CMFB's caps add
* Feedback factor about 0.6 (p1) and 0.8 (p2); load about 2.2 pF (p1) and 1.0 pF (p2) with the ci path.
* Bench-only DC paths, which the SC nodes lack: 10 GOhm across each ci (the summing nodes at DC), and 100 MOhm from
* each output, less (vcm - vbcm), to cmc (the charge that the refresh caps leave on the sense caps). Both are
* open above 10 kHz (the differential loop is measured from 10 Hz; the crossovers are at MHz).
* Loop gain by double injection (Middlebrook, Tian): a series voltage source and a shunt current source at the
* break, run one after the other; T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(return)/v(drive side),
* Ti = -i(return)/i(drive side). Differential loop: broken at both OTA inputs, injected in anti-phase.
* Common-mode loop: broken at cmc between the CMFB and the OTA.
* The CMFB's clocks are static: p1 = vdd (refresh caps across the sense caps) or p2 = vdd (refresh caps on vcm
* and vbcm); rst = 0. A short block bench on a generic network: it gives the swing row (swing_drop_db, from
* gain_drop_db) at every corner; the gain and margin rows, per integrator position with its ladder load and an
* operating point from a clocked transient, come from the ota_gain and loop benches.
* Figures: gain_db (OTA differential DC gain at vcm), gain_swing_db (at outputs vcm +-0.45 V per side, inputs at
* vcm) and gain_drop_db; ugf_mhz (loop crossover, integrating phase) and ugf_hold_mhz; pm_deg and cm_pm_deg (worse
* of both phases), with each phase's value; idd_ota_ua (OTA + CMFB from vdd), idd_bias_ua (bias + vcm divider, all
* six copies), vcm_err_mv (vcm - vdd/2), outcm_err_mv (output CM - vcm).

.include cells/ota.spice
.include cells/cmfb.spice
.include cells/bias.spice

vdd vdd 0 {vdd}
vmo vdd vdd_o 0
vmb vdd vdd_b 0
* reference current: 10 uA into iref, with 10 MOhm and 1 pF beside the source
iiref 0 iref 10u
riref iref 0 10meg
ciref iref 0 1p

xbias iref vbn1 vbn2 vbn3 vbn4 vbn5 vbn6 vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbcm1 vbcm2 vbcm3 vbcm4 vbcm5 vbcm6
+ vcn vcp vcm vdd_b 0 bias
xota gp gn outp outn cmco vbn1 vbp1 vcn vcp vdd_o 0 ota
xcmfb outp outn cmc vcm vbcm1 p1 p1b p2 p2b vdd_o 0 cmfb

* static clocks: ph = 1 is p1 (integrating), ph = 0 is p2 (hold)
vph ph 0 dc 1
bp1 p1 0 v = v(vdd)*v(ph)
bp1b p1b 0 v = v(vdd)*(1-v(ph))
bp2 p2 0 v = v(vdd)*(1-v(ph))
bp2b p2b 0 v = v(vdd)*v(ph)
vrst rst 0 0
brstb rstb 0 v = v(vdd)

* integrator network
ci_p outn xp 1.96p
ci_n outp xn 1.96p
rf_p outn xp 1e10
rf_n outp xn 1e10
cs_p xp vcm 0.8p
cs_n xn vcm 0.8p
cx_p xp 0 0.4p
cx_n xn 0 0.4p
cl_p outp vcm 0.8p
cl_n outn vcm 0.8p
clx_p outp 0 0.4p
clx_n outn 0 0.4p

* DC path for cmc (bench only)
bkp kp 0 v = v(outp) - v(vcm) + v(vbcm1)
bkn kn 0 v = v(outn) - v(vcm) + v(vbcm1)
rkp kp cmc 1e8
rkn kn cmc 1e8

* loop breaks: differential at the OTA inputs (vz*, iz*), common mode at cmc (vzc, izc).
* A DC differential offset at the break of 0.9 V (later in .control) puts the outputs at vcm -+0.45 V.
vzp xp gp dc 0 ac 0.5
vzn xn gn dc 0 ac -0.5
izp 0 gp dc 0 ac 0
izn 0 gn dc 0 ac 0
vzc cmc cmco dc 0 ac 0
izc 0 cmco dc 0 ac 0

.control
set num_threads=1
op
let idd_ota_ua = i(vmo)*1e6
set idd_ota_ua = "$&idd_ota_ua"
let idd_bias_ua = i(vmb)*1e6
set idd_bias_ua = "$&idd_bias_ua"
let vcm_err_mv = (v(vcm) - v(vdd)/2)*1e3
set vcm_err_mv = "$&vcm_err_mv"
let outcm_err_mv = ((v(outp)+v(outn))/2 - v(vcm))*1e3
set outcm_err_mv = "$&outcm_err_mv"
set idd_ota_ua = "$&idd_ota_ua"
set idd_bias_ua = "$&idd_bias_ua"
set vcm_err_mv = "$&vcm_err_mv"
set outcm_err_mv = "$&outcm_err_mv"

* ---- integrating phase (p1): differential loop
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = -0.5
ac dec 40 10 10g
let vb = v(gp) - v(gn)
let tv = -(v(xp) - v(xn))/vb
let adm = -(v(outp) - v(outn))/vb
let adm_db = db(adm)
meas ac gain_db find adm_db at=10
set gain_db = "$&gain_db"
set pv = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = -0.5
ac dec 40 10 10g
let ii = i(vzp) - i(vzn)
let ti = -ii/(ii + 1)
let tvv = {$pv}.tv
let lg = (tvv*ti - 1)/(tvv + ti + 2)
let lg_db = db(lg)
let lg_ph = 180/pi*cph(lg)
meas ac ugf_int when lg_db=0
meas ac ph_int find lg_ph when lg_db=0
let ugf_mhz = ugf_int/1e6
set ugf_mhz = "$&ugf_mhz"
let pm_int_deg = 180 + ph_int
set pm_int_deg = "$&pm_int_deg"
alter @izp[acmag] = 0
alter @izn[acmag] = 0
* ---- integrating phase (p1): common-mode loop
alter @vzc[acmag] = 1
ac dec 40 10 10g
let tvc = -v(cmc)/v(cmco)
set pv = $curplot
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 40 10 10g
let ti = -i(vzc)/(i(vzc) + 1)
let tvv = {$pv}.tvc
let lg = (tvv*ti - 1)/(tvv + ti + 2)
let lg_db = db(lg)
let lg_ph = 180/pi*cph(lg)
meas ac cm_ugf_int when lg_db=0
set cm_ugf_int = "$&cm_ugf_int"
meas ac cm_ph_int find lg_ph when lg_db=0
meas ac cm_lf_int_db find lg_db at=1e3
set cm_lf_int_db = "$&cm_lf_int_db"
let cm_pm_int_deg = 180 + cm_ph_int
set cm_pm_int_deg = "$&cm_pm_int_deg"
alter @izc[acmag] = 0

* ---- hold phase (p2): the sampling caps leave the summing nodes and the outputs
alter vph dc = 0
alter cs_p = 1e-18
alter cs_n = 1e-18
alter cl_p = 1e-18
alter cl_n = 1e-18
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = -0.5
ac dec 40 10 10g
let vb = v(gp) - v(gn)
let tv = -(v(xp) - v(xn))/vb
set pv = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = -0.5
ac dec 40 10 10g
let ii = i(vzp) - i(vzn)
let ti = -ii/(ii + 1)
let tvv = {$pv}.tv
let lg = (tvv*ti - 1)/(tvv + ti + 2)
let lg_db = db(lg)
let lg_ph = 180/pi*cph(lg)
meas ac ugf_hold when lg_db=0
meas ac ph_hold find lg_ph when lg_db=0
let ugf_hold_mhz = ugf_hold/1e6
set ugf_hold_mhz = "$&ugf_hold_mhz"
let pm_hold_deg = 180 + ph_hold
set pm_hold_deg = "$&pm_hold_deg"
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzc[acmag] = 1
ac dec 40 10 10g
let tvc = -v(cmc)/v(cmco)
set pv = $curplot
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 40 10 10g
let ti = -i(vzc)/(i(vzc) + 1)
let tvv = {$pv}.tvc
let lg = (tvv*ti - 1)/(tvv + ti + 2)
let lg_db = db(lg)
let lg_ph = 180/pi*cph(lg)
meas ac cm_ugf_hold when lg_db=0
set cm_ugf_hold = "$&cm_ugf_hold"
meas ac cm_ph_hold find lg_ph when lg_db=0
let cm_pm_hold_deg = 180 + cm_ph_hold
set cm_pm_hold_deg = "$&cm_pm_hold_deg"
alter @izc[acmag] = 0

* ---- gain at the swing extremes: outputs at vcm -+ 0.45 V per side, OTA inputs at vcm
alter vzp dc = 0.45
alter vzn dc = -0.45
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = -0.5
op
let swing_outp_v = v(outp)
set swing_outp_v = "$&swing_outp_v"
let swing_outn_v = v(outn)
set swing_outn_v = "$&swing_outn_v"
ac lin 3 10 30
let adm = -(v(outp) - v(outn))/(v(gp) - v(gn))
let adm_db = db(adm)
meas ac gain_swing_db find adm_db at=10
set gain_swing_db = "$&gain_swing_db"

let pm_deg = $pm_int_deg
if $pm_hold_deg < $pm_int_deg
  let pm_deg = $pm_hold_deg
end
let cm_pm_deg = $cm_pm_int_deg
if $cm_pm_hold_deg < $cm_pm_int_deg
  let cm_pm_deg = $cm_pm_hold_deg
end
let gain_drop_db = $gain_db - $gain_swing_db
let cm_ugf_mhz = $cm_ugf_int/1e6
let cm_ugf_hold_mhz = $cm_ugf_hold/1e6
echo "gain_db = $gain_db"
echo "gain_swing_db = $gain_swing_db"
echo "gain_drop_db = $&gain_drop_db"
echo "swing_outp_v = $swing_outp_v"
echo "swing_outn_v = $swing_outn_v"
echo "ugf_mhz = $ugf_mhz"
echo "ugf_hold_mhz = $ugf_hold_mhz"
echo "pm_deg = $&pm_deg"
echo "pm_int_deg = $pm_int_deg"
echo "pm_hold_deg = $pm_hold_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_pm_int_deg = $cm_pm_int_deg"
echo "cm_pm_hold_deg = $cm_pm_hold_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_ugf_hold_mhz = $&cm_ugf_hold_mhz"
echo "idd_ota_ua = $idd_ota_ua"
echo "idd_bias_ua = $idd_bias_ua"
echo "vcm_err_mv = $vcm_err_mv"
echo "outcm_err_mv = $outcm_err_mv"
.endc
.end
