* ota: fully differential folded-cascode OTA of the bpf260 SC integrators (schematic).
* NMOS lvt input pair (m1, m2) on a tail sink (m0, gate vbn); PMOS folding sources (m3, m4, gate vbp);
* PMOS cascodes (m5, m6, gate vcp) into the outputs; NMOS cascodes (m7, m8, gate vcn) over the output-branch
* sinks (m9, m10) whose gate is cmc, the common-mode control node driven by the SC CMFB. inp drives outn low.
* Currents (set by the bias cell from iref): tail 140 uA, each folding source 105 uA, each output branch 35 uA;
* supply current 211 uA with the CMFB (ota_ac, tt, schematic). The CMFB acts on the output-branch sinks, not on the
* tail, so the output CM is pulled to vcm even while the input pair is off (summing nodes near 0 V at power-up).
* The bias cell holds the folding sources and the output sinks at 0.115 vdd (0.19 V at 1.62 V) at every corner.
* Figures (schematic), tt / ss_cold / ss_hot / ff_cold:
*   DC gain 76.6 / 77.4 / 71.2 / 79.0 dB, worst of six positions (ota_gain);
*   differential phase margin 66.4 / 67.3 / 67.9 / 66.2 deg, worst of six positions and both phases, always I4's
*   hold phase; common-mode margin 89.9 / 91.7 / 91.3 / 89.7 deg (loop);
*   settling 61.0 / 64.3 / 62.3 / 51.5 ns, worst position (settle);
*   gain at outputs vcm -+0.45 V 3.4 / 5.7 / 9.6 / 2.8 dB under the gain at vcm (ota_ac): the 6 dB row holds but
*   at ss_hot, where 0.36 V for two stacked devices at 125 C leaves the PMOS cascode of the high output at
*   gm/gds 27 (158 at vcm).
*   Whole filter 1.63 mA at tt, 1.58 mA at ss_hot (idd).
* Sizes from the gm/ID tables design/gmid/*.csv (ngspice, tt, 27 C, |VDS| = 0.9 V); fingers 5 um wide as in the
* tables. Junction areas by the usual estimate ad = as = W*0.29u, pd = ps = 2*(W/nf + 0.29u) per finger.
.subckt ota inp inn outp outn cmc vbn vbp vcn vcp vdd vss
* tail, 140 uA. gm/ID 16.5 at L 0.5 (design/gmid/nfet_01v8.csv): ID/W 2.0 uA/um -> W 70 u;
* VDSAT 0.09 V so it stays in saturation with the 0.19 V left at ss_cold (vcm 0.81 V); L 0.5 keeps its gate small.
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=20.3 as=20.3 pd=148.1 ps=148.1
* input pair, 70 uA each. gm/ID 19 at L 0.5 (design/gmid/nfet_01v8_lvt.csv): ID/W 1.27 uA/um -> W 55 u, gm 1.35 mS
* for a 45 MHz loop crossover with the integrating-phase load; gm*ro 90 at L 0.5 (no better at L 1), Cgg 0.10 pF.
xm1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=55 l=0.5 nf=11 ad=15.95 as=15.95 pd=116.4 ps=116.4
xm2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=55 l=0.5 nf=11 ad=15.95 as=15.95 pd=116.4 ps=116.4
* folding sources, 105 uA each. gm/ID 15 at L 1 (design/gmid/pfet_01v8.csv): ID/W 0.25 uA/um -> W 420 u, twice
* the first cut's width, for a VDSAT of 0.10 V at tt and 0.12 V at ss_hot (op, schematic) against the 0.115 vdd
* that the bias cell leaves them (0.19 V at 1.62 V); L 1 for gm*ro (520 in the table; the fold node's conductance
* sets the gain). L 2 gained 0.7 dB in the first cut but its drain junction cost 6 deg of hold-phase margin.
xm3 fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=1 nf=84 ad=121.8 as=121.8 pd=888.72 ps=888.72
xm4 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=1 nf=84 ad=121.8 as=121.8 pd=888.72 ps=888.72
* PMOS cascodes, 35 uA each. gm/ID 16 at L 0.6, between the L 0.5 and L 1 rows (design/gmid/pfet_01v8.csv: 16.3
* and 14.8 at 0.29 uA/um) -> W 120 u; near weak inversion, VDSAT 0.09 V tt, 0.11 V ss_hot. At vcm + 0.45 V the
* high output leaves them 0.24 V at tt and 0.17 V at 1.62 V: gm/gds 82 at tt, 63 at ss_cold, but 27 at ss_hot
* (op, schematic), which sets that corner's gain drop. Their Cgs is on the fold
* node, the non-dominant pole: L 0.6 (fT 0.3 GHz) against L 1 (0.15 GHz), which cost 13 deg of hold-phase margin
* in the first cut. Twice the width (with m7/m8 doubled too) cut the drop at ss_hot from 9.6 to 7.6 dB (ota_ac) but
* left 60.5 deg at I4's hold phase against 66.4 (loop, tt, schematic): under the 65 deg budget.
xm5 outn vcp fn vdd sky130_fd_pr__pfet_01v8 w=120 l=0.6 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92
xm6 outp vcp fp vdd sky130_fd_pr__pfet_01v8 w=120 l=0.6 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92
* NMOS cascodes, 35 uA each. gm/ID 19.6 at L 1 (design/gmid/nfet_01v8.csv): ID/W 0.44 uA/um -> W 80 u; VDSAT
* 0.07 V tt, 0.09 V ss_hot, saturated at vcm - 0.45 V; gm*ro 164, so the sink stack's resistance stays 3 to 4 times
* the folding stack's and the low output keeps its gain.
xm7 outn vcn sn vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xm8 outp vcn sp vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
* output-branch sinks, 35 uA each, gate cmc. gm/ID 18.8 at L 1 (design/gmid/nfet_01v8.csv): ID/W 0.58 uA/um
* -> W 60 u; VDSAT 0.08 V tt, 0.10 V ss_hot against 0.115 vdd; their gates (about 0.7 pF, both) are the CMFB's
* load on cmc. L 2 here and on m7/m8 (twice the widths) gained nothing at the swing and cut the common-mode
* crossover from 6.7 to 2.1 MHz (ota_ac, ss_hot, schematic).
xm9 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
xm10 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
* output load capacitors, 1.7 pF each (29 x 29 um MIM). They add more to the hold phase's light load than to the
* settling phase's, so the hold-phase crossover falls toward the settling one and the fold-node pole, lower with
* the wider cascodes, costs less margin. The first cut's 20 x 20 um (with 50 um cascodes) gave 64.7 deg at I4 hold
* (loop, tt, schematic); settling had room (40.3 ns worst at tt against 100 ns).
xcl_p outp vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcl_n outn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* wire loads: none here; the extracted netlist of the drawn integ (layout/integ.tcl) carries them
.ends ota
