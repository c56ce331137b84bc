* integ: one fully differential SC integrator of the bpf260 ladder, identical in all six positions (the phase is
* set by wiring: s* = the phase in which Cs samples, d* = the phase in which it dumps and the OTA settles).
*
*   xp, xn   the source of Cs (the resonator partner's outputs; crossed by the wiring where the sign is negative)
*   sp, sn   summing nodes: sp is the OTA's inverting input, whose Ci goes to outp (a path into sp moves outp)
*   rp, rn   Cs's right plate: vcm while sampling (early phase se), summing node while dumping (early phase de).
*            Ports, so that the ladder's other switched paths of this position share these bottom-plate switches.
*   vbn vbp vbcm vcn vcp: this position's own bias copy; vcm: common mode (vdd/2)
*   rs, rsb  reset (1 = reset): shorts each Ci (the OTA at unity gain, its outputs together); the CMFB keeps
*            running from the clock and holds the output CM at vcm, so its sense caps hold vcm - vbcm at release (R14)
*
* Capacitors: unit sky130_fd_pr__cap_mim_m3_1 5 x 5 um (53.0 fF), each unit its own instance (own mismatch
* draw), top plate (c0) on the summing-node side, bottom plate (c1) on the driven side: Ci = 37 units (1.96 pF) per
* side, Cs = 15 units (0.80 pF): Cs/Ci = 15/37 = 0.4054 against the pre-warped w0a T = 0.4056 (design script).
* In the drawn cell Ci and Cs of both sides form one common-centroid array with a ring of dummies.
.subckt integ xp xn sp sn outp outn rp rn s sb se seb d db de deb p1 p1b p2 p2b rs rsb vcm vbn vbp vbcm vcn vcp vdd vss

xota sn sp outp outn cmc vbn vbp vcn vcp vdd vss ota
xcmfb outp outn cmc vcm vbcm p1 p1b p2 p2b vdd vss cmfb

* Cs branch, side p: left plate lp follows xp while sampling and vcm while dumping (late phases); right plate rp
* is switched on the early phases, so the charge is frozen by a switch at vcm or virtual ground (bottom-plate
* sampling). Switch sizes: the tgate cell's default, which serves Cs = 0.80 pF (2 Ron Cs under 2.5 ns, R8).
xsp1 xp lp s sb vdd vss tgate
xsp2 lp vcm d db vdd vss tgate
xsp3 rp vcm se seb vdd vss tgate
xsp4 rp sp de deb vdd vss tgate
xsn1 xn ln s sb vdd vss tgate
xsn2 ln vcm d db vdd vss tgate
xsn3 rn vcm se seb vdd vss tgate
xsn4 rn sn de deb vdd vss tgate

* reset: each Ci shorted (the clocked CMFB holds the output CM at vcm meanwhile)
xrp sp outp rs rsb vdd vss tgate
xrn sn outn rs rsb vdd vss tgate

* Ci, side p (sp to outp) and side n (sn to outn): 37 units each
xcip0 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip1 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip2 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip3 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip4 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip5 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip6 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip7 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip8 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip9 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip10 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip11 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip12 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip13 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip14 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip15 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip16 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip17 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip18 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip19 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip20 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip21 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip22 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip23 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip24 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip25 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip26 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip27 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip28 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip29 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip30 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip31 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip32 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip33 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip34 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip35 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcip36 sp outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin0 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin1 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin2 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin3 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin4 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin5 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin6 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin7 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin8 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin9 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin10 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin11 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin12 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin13 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin14 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin15 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin16 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin17 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin18 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin19 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin20 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin21 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin22 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin23 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin24 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin25 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin26 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin27 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin28 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin29 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin30 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin31 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin32 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin33 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin34 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin35 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin36 sn outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Cs, side p (rp to lp) and side n (rn to ln): 15 units each
xcsp0 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp1 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp2 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp3 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp4 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp5 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp6 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp7 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp8 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp9 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp10 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp11 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp12 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp13 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp14 rp lp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn0 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn1 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn2 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn3 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn4 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn5 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn6 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn7 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn8 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn9 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn10 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn11 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn12 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn13 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn14 rn ln sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire loads: none here; the extracted netlist of the drawn cell (layout/integ.tcl) carries them
.ends integ
