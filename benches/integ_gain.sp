* integ_gain: the OTA's differential DC gain inside one drawn integrator (integ), with its own capacitors, switches and CMFB
*
* The integ cell (extracted under sign-off) in its integrating phase: Cs from xp to the summing node (s, de on;
* d, se, rs off), Ci from each output back to its summing node, the CMFB's refresh caps across its sense caps
* (p1 on).
* Bias: the bench's own, at the OTA's design currents (tail 140 uA, each folding source 105 uA, each output branch
* 35 uA), so that the row judges the drawn integrator apart from the bias cell: diode-connected replicas of the
* OTA's own 5 um fingers fed by ideal currents (m0 1 finger at 10 uA; m3 4 fingers at 5 uA; the sink m9 1 finger
* at 35/12 uA for vbcm), and the cascode gates vcp, vcn from replicas of m5 (35/24 uA) and m7 (35/16 uA) whose
* sources sit 0.25 V from the rail (the VDS left to the folding sources and sinks). vcm = vdd/2.
* Bench-only DC paths, which the SC nodes lack: 10 MOhm from a copy of each output into its summing node (the
* summing nodes sit at the outputs' level, vcm, at DC, whatever the switches' junctions leak at 125 C), and
* 100 MOhm from a copy of each output, less (vcm - vbcm), into cmc (the charge the refresh caps leave on the sense caps; cmc is the integ's net joining the
* OTA and the CMFB). A differential AC source on xp/xn drives the summing nodes through Cs.
* Figure: gain_db = |v(outp) - v(outn)| / |v(sp) - v(sn)| at 1 Hz, the OTA's own pins (its inputs are the
* summing nodes), far below the output pole: the DC gain with the integrator's own loads. Also outcm_err_mv
* (output common mode - vcm) and sum_cm_v (the summing nodes' common mode), which show the operating point.
* The copies draw no current from the outputs, so the outputs carry only the integrator's own loads.

vdd vdd 0 {vdd}
bvcm vcm 0 v = v(vdd)/2
* tail: vbn
ibn vdd vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* folding sources: vbp
ibp vbp 0 5u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* PMOS cascode gate: an m5 finger at m5's density, source 0.25 V under vdd
bpa pa 0 v = v(vdd) - 0.25
icp vcp 0 1.4583u
xcp vcp vcp pa vdd sky130_fd_pr__pfet_01v8 w=5 l=0.6 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS cascode gate: an m7 finger at m7's density, source 0.25 V over vss
vna na 0 0.25
icn vdd vcn 2.1875u
xcn vcn vcn na 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the sinks' gate level for the CMFB: an m9 finger at m9's density
icm vdd vbcm 2.9167u
xcm vbcm vbcm 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

xdut xp xn sp sn outp outn rp rn s sb se seb d db de deb p1 p1b p2 p2b rs rsb vcm vbn vbp vbcm vcn vcp vdd 0 integ

* static phases: s, de, p1 on; d, se, rs, p2 off
bs s 0 v = v(vdd)
vsb sb 0 0
vd d 0 0
bdb db 0 v = v(vdd)
vse se 0 0
bseb seb 0 v = v(vdd)
bde de 0 v = v(vdd)
vdeb deb 0 0
vrs rs 0 0
brsb rsb 0 v = v(vdd)
bp1 p1 0 v = v(vdd)
vp1b p1b 0 0
vp2 p2 0 0
bp2b p2b 0 v = v(vdd)

* input: vcm plus a differential AC of 1 V
bxp xpc 0 v = v(vcm)
vxp xp xpc dc 0 ac 0.5
vxn xn xpc dc 0 ac -0.5

* bench-only DC paths
bfp fp 0 v = v(outp)
bfn fn 0 v = v(outn)
rfp fp sp 1e7
rfn fn sn 1e7
bkp kp 0 v = v(outp) - v(vcm) + v(vbcm)
bkn kn 0 v = v(outn) - v(vcm) + v(vbcm)
rkp kp xdut.cmc 1e8
rkn kn xdut.cmc 1e8

.control
set num_threads=1
op
let outcm_err_mv = ((v(outp) + v(outn))/2 - v(vcm))*1e3
let sum_cm_v = (v(sp) + v(sn))/2
set outcm_err_mv = "$&outcm_err_mv"
set sum_cm_v = "$&sum_cm_v"
ac lin 1 1 1
let gain = mag((v(outp) - v(outn))/(v(sp) - v(sn)))
let gain_db = db(gain)
set gain_db = "$&gain_db"
echo "gain_db = $gain_db"
echo "outcm_err_mv = $outcm_err_mv"
echo "sum_cm_v = $sum_cm_v"
.endc
.end
