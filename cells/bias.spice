* bias: bias of the six bpf260 integrator OTAs and the common-mode reference vcm (schematic).
* iref (10 uA from outside) enters the diode-connected master nfet mn0. Master copies (mna_k, mng*) each draw 5 uA,
* so the master ratio sets every OTA's current. Copy k (k = 1..6) makes, for OTA k:
*   vbp_k  a cascoded PMOS diode (mpa3_k + mpa5_k, gate vcp): a replica of the folding source at its own VSD;
*   vbn_k  a tail replica (mnbt_k) under an input-pair replica (mnbr_k, gate vcm) fed 10 uA by mpb3_k/mpb5_k: the
*          loop sets vbn_k so that the tail conducts its share at the tail's real VDS, also when vcm leaves it only
*          0.19 V (ss_cold);
*   vbcm_k the nominal gate level of the output-branch sinks: a cascoded sink replica (mnc9_k + mnc7_k) fed 5 uA by
*          mpc3_k/mpc5_k, at the OTA sinks' current density. The SC CMFB refreshes cmc to it.
* vcp and vcn (shared) come from replicas of the cascodes standing on taps of the supply string, at 0.115 vdd
* from each rail: the folding sources and the output sinks keep 0.21 V at tt, 0.19 V at ss_cold and ss_hot,
* 0.23 V at ff_cold (op of ota and bias, schematic), whatever the devices' threshold and mobility.
* vcm = vdd/2 from the middle of the same string (10 kOhm, 2.5 kOhm at vcm) with a 5.4 pF MIM bypass (tau 14 ns).
* Per OTA 20 uA, generators 15 uA, string 180 uA at 1.8 V: 314 uA from vdd, besides iref (ota_ac, tt, schematic).
* Sizes from design/gmid/*.csv (tt, 27 C); replicas are fingers of the OTA's devices (5 um wide, same L) at the
* OTA's current density. Junction areas: ad = as = W*0.29u, pd = ps = 2*(W/nf + 0.29u) per finger.
.subckt bias iref vbn1 vbn2 vbn3 vbn4 vbn5 vbn6 vbp1 vbp2 vbp3 vbp4 vbp5 vbp6 vbcm1 vbcm2 vbcm3 vbcm4 vbcm5 vbcm6
+ vcn vcp vcm vdd vss
* master diode, 10 uA in 4 fingers. gm/ID 17 at L 2 (design/gmid/nfet_01v8.csv): ID/W 0.5 uA/um -> W 20 u;
* VDSAT 0.07 V, small against the least drain voltage of its copies (vbpK and the replicas above them); L 2 for matching.
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* copy 1: 20 uA
* master copy, 5 uA (half of mn0)
xmna_1 vbp1 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* folding-source replica: 4 fingers of m3 (84 fingers, 105 uA) at 1.25 uA each
xmpa3_1 a1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* cascode replica (3 fingers 5.67 um wide, 0.29 uA/um as in m5) holds mpa3 at the folding source's VSD
xmpa5_1 vbp1 vcp a1 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
* 10 uA for the tail replica (8 folding-source fingers, 6 cascode fingers)
xmpb3_1 b1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmpb5_1 vbn1 vcp b1 vdd sky130_fd_pr__pfet_01v8 w=34 l=0.6 nf=6 ad=9.86 as=9.86 pd=71.48 ps=71.48
* input-pair replica at vcm: 2 fingers of m1/m2 at 5 uA (the pair runs 6.4 uA a finger)
xmnbr_1 vbn1 vcm t1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* tail replica: 1 finger of m0 (14 fingers) at 10 uA -> tail 140 uA
xmnbt_1 t1 vbn1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5 uA for the sink replica (as mpa3/mpa5)
xmpc3_1 c1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmpc5_1 vbcm1 vcp c1 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
* NMOS cascode replica, 2 fingers 5.7 um wide: 0.44 uA/um as in m7/m8 (35 uA in 80 um)
xmnc7_1 vbcm1 vcn e1 vss sky130_fd_pr__nfet_01v8 w=11.4 l=1 nf=2 ad=3.306 as=3.306 pd=23.96 ps=23.96
* sink replica, 2 fingers 4.3 um wide: 0.58 uA/um as in m9/m10 (35 uA in 60 um)
xmnc9_1 e1 vbcm1 vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=1 nf=2 ad=2.494 as=2.494 pd=18.36 ps=18.36
* copy 2: 20 uA
xmna_2 vbp2 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpa3_2 a2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmpa5_2 vbp2 vcp a2 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
xmpb3_2 b2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmpb5_2 vbn2 vcp b2 vdd sky130_fd_pr__pfet_01v8 w=34 l=0.6 nf=6 ad=9.86 as=9.86 pd=71.48 ps=71.48
xmnbr_2 vbn2 vcm t2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmnbt_2 t2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc3_2 c2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmpc5_2 vbcm2 vcp c2 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
xmnc7_2 vbcm2 vcn e2 vss sky130_fd_pr__nfet_01v8 w=11.4 l=1 nf=2 ad=3.306 as=3.306 pd=23.96 ps=23.96
xmnc9_2 e2 vbcm2 vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=1 nf=2 ad=2.494 as=2.494 pd=18.36 ps=18.36
* copy 3: 20 uA
xmna_3 vbp3 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpa3_3 a3 vbp3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmpa5_3 vbp3 vcp a3 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
xmpb3_3 b3 vbp3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmpb5_3 vbn3 vcp b3 vdd sky130_fd_pr__pfet_01v8 w=34 l=0.6 nf=6 ad=9.86 as=9.86 pd=71.48 ps=71.48
xmnbr_3 vbn3 vcm t3 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmnbt_3 t3 vbn3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc3_3 c3 vbp3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmpc5_3 vbcm3 vcp c3 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
xmnc7_3 vbcm3 vcn e3 vss sky130_fd_pr__nfet_01v8 w=11.4 l=1 nf=2 ad=3.306 as=3.306 pd=23.96 ps=23.96
xmnc9_3 e3 vbcm3 vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=1 nf=2 ad=2.494 as=2.494 pd=18.36 ps=18.36
* copy 4: 20 uA
xmna_4 vbp4 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpa3_4 a4 vbp4 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmpa5_4 vbp4 vcp a4 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
xmpb3_4 b4 vbp4 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmpb5_4 vbn4 vcp b4 vdd sky130_fd_pr__pfet_01v8 w=34 l=0.6 nf=6 ad=9.86 as=9.86 pd=71.48 ps=71.48
xmnbr_4 vbn4 vcm t4 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmnbt_4 t4 vbn4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc3_4 c4 vbp4 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmpc5_4 vbcm4 vcp c4 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
xmnc7_4 vbcm4 vcn e4 vss sky130_fd_pr__nfet_01v8 w=11.4 l=1 nf=2 ad=3.306 as=3.306 pd=23.96 ps=23.96
xmnc9_4 e4 vbcm4 vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=1 nf=2 ad=2.494 as=2.494 pd=18.36 ps=18.36
* copy 5: 20 uA
xmna_5 vbp5 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpa3_5 a5 vbp5 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmpa5_5 vbp5 vcp a5 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
xmpb3_5 b5 vbp5 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmpb5_5 vbn5 vcp b5 vdd sky130_fd_pr__pfet_01v8 w=34 l=0.6 nf=6 ad=9.86 as=9.86 pd=71.48 ps=71.48
xmnbr_5 vbn5 vcm t5 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmnbt_5 t5 vbn5 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc3_5 c5 vbp5 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmpc5_5 vbcm5 vcp c5 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
xmnc7_5 vbcm5 vcn e5 vss sky130_fd_pr__nfet_01v8 w=11.4 l=1 nf=2 ad=3.306 as=3.306 pd=23.96 ps=23.96
xmnc9_5 e5 vbcm5 vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=1 nf=2 ad=2.494 as=2.494 pd=18.36 ps=18.36
* copy 6: 20 uA
xmna_6 vbp6 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpa3_6 a6 vbp6 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmpa5_6 vbp6 vcp a6 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
xmpb3_6 b6 vbp6 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xmpb5_6 vbn6 vcp b6 vdd sky130_fd_pr__pfet_01v8 w=34 l=0.6 nf=6 ad=9.86 as=9.86 pd=71.48 ps=71.48
xmnbr_6 vbn6 vcm t6 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmnbt_6 t6 vbn6 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc3_6 c6 vbp6 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmpc5_6 vbcm6 vcp c6 vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
xmnc7_6 vbcm6 vcn e6 vss sky130_fd_pr__nfet_01v8 w=11.4 l=1 nf=2 ad=3.306 as=3.306 pd=23.96 ps=23.96
xmnc9_6 e6 vbcm6 vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=1 nf=2 ad=2.494 as=2.494 pd=18.36 ps=18.36
* vcp and vcn: the headroom of each stack is set by the supply, not by a device. The res_high_po string below makes
* vcm = vdd/2 and two taps, tp = vdd - 0.115 vdd and tn = 0.115 vdd; a diode-connected replica of
* the PMOS cascode (at m5's current density) hangs from tp, one of the NMOS cascode (at m7's) stands on tn. The
* OTA's cascode, at the same density and body bias, puts its source where the replica's is: the folding sources
* and the output sinks keep 0.115 vdd (0.19 V at 1.62 V, 0.21 V at 1.8 V, 0.23 V at 1.98 V) at every process and
* temperature, and the cascodes keep the rest of vdd/2 - 0.45 V at the swing's extreme. Design sweep (ota_ac
* with vcp and vcn forced, schematic): the best split of the 0.36 V at 1.62 V is 0.18 to 0.19 V on the bottom
* device at ss_cold and ss_hot, 0.23 V at tt and flat from 0.23 to 0.30 V at ff_cold. The first cut's triode
* stand-ins gave the folding sources 0.26 V at ss_hot (their resistance rises with temperature), which left the
* cascode of the high output 0.12 V there: 27 dB gain drop (ota_ac, ss_hot, schematic).
* vcp generator: master copy, 5 uA
xmng1 vcp iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* PMOS cascode replica: 3 fingers 5.67 um wide at L 0.6, 0.29 uA/um as in m5/m6 (35 uA in 120 um)
xmpg5 vcp vcp tp vdd sky130_fd_pr__pfet_01v8 w=17 l=0.6 nf=3 ad=4.93 as=4.93 pd=35.74 ps=35.74
* vcn generator: a master copy (5 uA) into a PMOS diode, mirrored 1:1 into the NMOS cascode replica.
* PMOS pair gm/ID 12 at L 1 (design/gmid/pfet_01v8.csv): 0.5 uA/um -> W 10 u; the mirror keeps 0.8 V of VSD.
xmng2 pm iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpgd pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmpgm vcn pm vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* NMOS cascode replica: 2 fingers 5.7 um wide at L 1, 0.44 uA/um as in m7/m8 (35 uA in 80 um)
xmng7 vcn vcn tn vss sky130_fd_pr__nfet_01v8 w=11.4 l=1 nf=2 ad=3.306 as=3.306 pd=23.96 ps=23.96
* supply string: 13 units of 769 Ohm (res_high_po w 1.41 u, l 2.13 u: 278 Ohm of heads plus 230 Ohm/um, tt), 10 kOhm
* and 180 uA at 1.8 V, 2.5 kOhm at vcm. Each end segment is 1.5 units (one unit in series with two in parallel),
* so tp and tn sit 1.5/13 = 0.115 vdd from the rails; all units are equal, so the taps are ratios that no corner
* moves. vdd/8 (0.20 V at 1.62 V, 8 equal segments) left 6.9 dB of gain drop at ss_cold; 0.115 vdd gives 5.7 dB
* there and 3.4 dB at tt (ota_ac, schematic). The replicas draw 5 uA from tp and give 5 uA into tn: 4 mV on each
* tap, and none on vcm (they cancel there).
xr1 vdd ta vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr2 ta tp vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr3 ta tp vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr4 tp r4 vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr8 r7 vcm vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr9 vcm r9 vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr10 r9 r10 vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr11 r10 r11 vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr12 r11 r12 vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr13 r12 tn vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr14 tn tb vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr15 tn tb vss sky130_fd_pr__res_high_po w=1.41 l=2.13
xr16 tb vss vss sky130_fd_pr__res_high_po w=1.41 l=2.13
* The switched capacitors that dump onto vcm each phase (Cs left plates, T-network legs, CMFB refresh caps: about
* 10 pF at 4 MHz, some 25 kOhm) drag vcm towards their mean; at 25 kOhm Thevenin (2 x 50 kOhm, the first cut) the
* output common modes pulled vcm 40 mV off vdd/2 after the supply ramp and it took 10 us to come back (scratch
* start-up run, tt, schematic). 2.5 kOhm holds it within a tenth of their common-mode error.
* vcm bypass, 3 x 30 x 30 um MIM = 5.4 pF: tau 2.5 kOhm x 5.4 pF = 14 ns, and charge from the SC loads
xcb1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* estimated wire loads (bias lines run to six OTAs)
cw_iref iref vss 20f
cw_vcp vcp vss 60f
cw_vcn vcn vss 60f
cw_vcm vcm vss 80f
cw_vbn1 vbn1 vss 15f
cw_vbp1 vbp1 vss 15f
cw_vbcm1 vbcm1 vss 15f
cw_vbn2 vbn2 vss 15f
cw_vbp2 vbp2 vss 15f
cw_vbcm2 vbcm2 vss 15f
cw_vbn3 vbn3 vss 15f
cw_vbp3 vbp3 vss 15f
cw_vbcm3 vbcm3 vss 15f
cw_vbn4 vbn4 vss 15f
cw_vbp4 vbp4 vss 15f
cw_vbcm4 vbcm4 vss 15f
cw_vbn5 vbn5 vss 15f
cw_vbp5 vbp5 vss 15f
cw_vbcm5 vbcm5 vss 15f
cw_vbn6 vbn6 vss 15f
cw_vbp6 vbp6 vss 15f
cw_vbcm6 vbcm6 vss 15f
.ends bias
