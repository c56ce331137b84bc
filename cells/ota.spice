* ota: fully differential folded-cascode OTA of the bpf260 SC integrators (schematic).
* NMOS lvt input pair (m1, m2) on a tail sink (m0, gate vbn); PMOS folding sources (m3, m4, gate vbp);
* PMOS cascodes (m5, m6, gate vcp) into the outputs; NMOS cascodes (m7, m8, gate vcn) over the output-branch
* sinks (m9, m10) whose gate is cmc, the common-mode control node driven by the SC CMFB. inp drives outn low.
* Currents (set by the bias cell from iref): tail 140 uA, each folding source 105 uA, each output branch 35 uA;
* supply current 209 uA with the CMFB (ota_ac, tt, schematic). The CMFB acts on the output-branch sinks, not on the
* tail, so the output CM is pulled to vcm even while the input pair is off (summing nodes near 0 V at power-up).
* Figures (schematic): DC gain 75.4 dB tt, 73.8 dB ss_hot, worst of six positions (ota_gain); differential phase
* margin 64.7 deg tt, 62.9 deg ff_cold, worst of six positions and both phases, always a hold phase (loop);
* gain at outputs vcm -+0.45 V 5.7 dB under the gain at vcm at tt, 9.0 dB at ss_cold, 27 dB at ss_hot, 3.3 dB at
* ff_cold (ota_ac): the 6 dB budget holds at tt and ff_cold only.
* Sizes from the gm/ID tables design/gmid/*.csv (ngspice, tt, 27 C, |VDS| = 0.9 V); fingers 5 um wide as in the
* tables. Junction areas by the usual estimate ad = as = W*0.29u, pd = ps = 2*(W/nf + 0.29u) per finger.
* m3-m10 and the load capacitors are at the output-swing resize (m3/m4 W 420 u, m5/m6 120 u at L 0.6, m7/m8 80 u,
* m9/m10 60 u, loads 29 x 29 um), the sizes the drawn integ carries (layout/integ.tcl); the derivations and figures
* beside those devices are still the first cut's (W 210, 50 at L 0.7, 40, 40 u; 20 x 20 um) until the resize's own
* runs replace them. The bias cell's replicas must follow these sizes; while they copy the first cut, a bench that
* takes its bias from it runs m3/m4 at twice their current (integ_gain has its own bias at the design currents).
.subckt ota inp inn outp outn cmc vbn vbp vcn vcp vdd vss
* tail, 140 uA. gm/ID 16.5 at L 0.5 (design/gmid/nfet_01v8.csv): ID/W 2.0 uA/um -> W 70 u;
* VDSAT 0.09 V so it stays in saturation with the 0.19 V left at ss_cold (vcm 0.81 V); L 0.5 keeps its gate small.
xm0 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=14 ad=20.3 as=20.3 pd=148.1 ps=148.1
* input pair, 70 uA each. gm/ID 19 at L 0.5 (design/gmid/nfet_01v8_lvt.csv): ID/W 1.27 uA/um -> W 55 u, gm 1.35 mS
* for a 45 MHz loop crossover with the integrating-phase load; gm*ro 90 at L 0.5 (no better at L 1), Cgg 0.10 pF.
xm1 fn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=55 l=0.5 nf=11 ad=15.95 as=15.95 pd=116.4 ps=116.4
xm2 fp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=55 l=0.5 nf=11 ad=15.95 as=15.95 pd=116.4 ps=116.4
* folding sources, 105 uA each. gm/ID 13 at L 1 (design/gmid/pfet_01v8.csv): ID/W 0.50 uA/um -> W 210 u;
* L 1 for gm*ro (442 at the table's VDS; the fold node's conductance sets the gain), VDSAT 0.13 V for the
* 0.21 V that vcp leaves it at tt (0.18 ss_cold, 0.26 ss_hot, 0.17 ff_cold; op, schematic). L 2 gains 0.7 dB but its
* drain junction costs 6 deg of hold-phase margin.
xm3 fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=1 nf=84 ad=121.8 as=121.8 pd=888.72 ps=888.72
xm4 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=1 nf=84 ad=121.8 as=121.8 pd=888.72 ps=888.72
* PMOS cascodes, 35 uA each. gm/ID 13.5 between the L 0.5 and L 1 rows (design/gmid/pfet_01v8.csv: ID/W 0.73 uA/um
* at gm/ID 14.1, L 0.5; 0.65 uA/um at 12.2, L 1) -> W 50 u at L 0.7. Their Cgs is on the fold node, the
* non-dominant pole, and their gm*ro multiplies the fold node's resistance: L 0.5 (gm*ro 123, fT 0.7 GHz) leaves
* 75 dB, L 1 (442, 0.2 GHz) costs 13 deg of hold-phase margin; L 0.7 it is. W 75 u (lower VDSAT at the high swing
* extreme) gains 1.4 dB but costs 2.5 deg of hold-phase margin (a design run of ota_ac with its network set to
* I4's hold load, tt, schematic): W 50 u stays.
xm5 outn vcp fn vdd sky130_fd_pr__pfet_01v8 w=120 l=0.6 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92
xm6 outp vcp fp vdd sky130_fd_pr__pfet_01v8 w=120 l=0.6 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92
* NMOS cascodes, 35 uA each. gm/ID 17.8 at L 1 (design/gmid/nfet_01v8.csv): ID/W 0.77 uA/um -> W 40 u... 
xm7 outn vcn sn vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
xm8 outp vcn sp vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
* output-branch sinks, 35 uA each, gate cmc. gm/ID 17.8 at L 1 (design/gmid/nfet_01v8.csv): ID/W 0.88 uA/um
* -> W 40 u; VDSAT 0.09 V; their 0.4 pF of gate (both) is the CMFB's load on cmc.
xm9 sn cmc vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
xm10 sp cmc vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
* output load capacitors, 0.81 pF each (20 x 20 um MIM): they add more to the hold phase's light load than to the
* settling phase's, so the hold-phase crossover falls toward the settling one and the fold-node pole costs less
* margin. With the ladder's real loads the hold phase is lighter than first assumed (I4: 0.35 pF a side on the
* output, nothing on the summing node): 16 x 16 um (0.51 pF, with W 75 u cascodes) gave 57.8 deg at I4 hold, 20 x 20
* um with W 50 u gives 64.7 deg (loop, tt, schematic); the settling-phase crossover falls from 46 to 41 MHz at I4
* and to 28 MHz at I6 (loop, tt), and the worst settling is 40.3 ns at I6 (settle, tt, schematic).
xcl_p outp vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcl_n outn vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* wire loads: none here; the extracted netlist of the drawn integ (layout/integ.tcl) carries them
.ends ota
