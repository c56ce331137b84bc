* clkgen: non-overlapping two-phase clock generator of bpf260, with early phases for bottom-plate sampling, the
* PMOS complements, and the reset buffers (schematic).
*
* Ports: clk        4.000 MHz CMOS, duty 50% +-2% (phase 1 while clk is high, phase 2 while low)
*        rst        static reset in (1 = reset)
*        p1 p2      late phases, NMOS gates of the switches (high = on)
*        p1b p2b    their complements, PMOS gates (low = on)
*        p1e p2e    early phases: on with the late phase, off 1 ns or more before it (bottom-plate sampling)
*        p1eb p2eb  their complements
*        rs rsb     reset lines to the switches (rs = rst, rsb = not rst)
*
* Structure, per phase k (the other phase j; c1 = clk and c2 = not clk, each through an inverter):
*   xkb = NAND(ck, gj)   gj = RC delay of pjb, the last line of phase j to turn off: phase k starts a set time
*                        after phase j has ended at its own gate line (non-overlap gap)
*   pkeb = xkb, pke = xk (xk = not xkb), through two inverters each (the early pair)
*   yk = NAND(xkb, ek)   ek = RC delay of pkeb: yk rises with xk and falls a set time after the early line has
*                        turned off (early-before-late order)
*   pk = yk, pkb = ykb (ykb = not yk), through two inverters each (the late pair)
* Each line is three stages from its logic gate (the NAND or its inverter, then A, then B), fan-out near 5 a stage.
* In each pair the second line has one more small inverter, so pke lags pkeb and pkb lags pk by about 0.1 ns; the
* gap is timed from pkb, the later line, and the bench measures every line at its gates.
*
* Delay element (clkgen_rc): res_high_po into the gate of a PMOS capacitor (source, drain, body at vdd), read by a
* NAND input near mid-rail. The capacitor is in inversion over the part of the ramp that sets the delay, so it is
* nearly linear there, and its oxide is the same at every corner in the kit's models; the MIM's area capacitance
* moves with the cap corner in the same direction as the resistor (both high at ss, both low at ff). With the
* first resistors, 30 um for the gap (clkgen bench, schematic): with a 7 x 7 um MIM the gap was 1.87 ns ff_cold,
* 3.94 ss_hot, 3.82 ss_cold (ratio 2.1, little room between the 2 ns floor and the 5 ns ceiling); with the PMOS
* capacitor 1.77, 2.70, 2.14 (ratio 1.5). Its higher threshold at ss also trims the capacitor's charge there,
* against the slower logic.
*
* Load on each line (count in cells/integ.spice x6, cells/cmfb.spice x6, cells/tnet.spice; cells/bwsel.spice
* takes no clock), gate widths in um of lvt devices (tgate cell: 0.88 fF/um NMOS L 0.15, 0.92 fF/um PMOS L 0.35,
* full-swing gate charge, tt), plus an estimated 0.2 pF of wire a line (about 0.6 mm along the six integrators
* and the T-network array beside the other clock lines, with taps):
*   p1, p2    NMOS 165 (12 x 10 integ, 12 x 1.5 + 12 x 1 cmfb, 10 x 1.5 tnet)  145 fF + 0.2 pF = 345 fF
*   p1b, p2b  PMOS 306 (12 x 20 integ, 12 x 3 cmfb, 10 x 3 tnet)               282 fF + 0.2 pF = 482 fF
*   p1e, p2e  NMOS 120 (12 x 10 integ)                                          105 fF + 0.2 pF = 305 fF
*   p1eb p2eb PMOS 240 (12 x 20 integ)                                          221 fF + 0.2 pF = 421 fF
*   rs        NMOS 120 (integ) + (none from the cmfb, which has no reset switch) + 26 x 0.42 (tnet); rsb PMOS 240 (integ); static lines
* Inverter input (wp = 2 wn, NMOS L 0.18, PMOS L 0.15): 3.8 fF per um of wn (gate charge of a full-swing step, tt).
*
* Figures (clkgen bench, schematic, 48% and 52% duty, at the switch gates), tt / ss_cold / ss_hot / ff_cold:
*   gap_ns 3.26 / 3.18 / 4.04 / 2.72 (smallest, at least 2), gap_max_ns 3.26 / 3.19 / 4.04 / 2.72 (at most 5),
*   order_ns 2.03 / 1.96 / 2.53 / 1.69 (at least 1), width_ns 114.5 / 114.4 / 113.1 / 115.3 (at least 110),
*   iclk_ua 34.2 / 27.9 / 31.6 / 38.4 with the switch load (clock budget 150 uA).
* NMOS at L 0.18, not the kit's 0.15 minimum: at ff_cold the nfet_01v8 model at L 0.15 made the
* whole filter's Newton take 17 iterations a time point and reject one point in five (ff_cold: 7.7 s a clock
* period against 1.1 s with L 0.18, 5.5 iterations a point; a 64-period probe of the whole filter with ngspice's
* rusage, schematic; design notes, cold convergence). The logic is 3% slower for it; the figures above are with it.
*
* Devices: 68 MOSFETs (2 x 28 a phase, 4 delay capacitors, 4 clock input, 4 reset), 4 res_high_po.
* Junction areas: ad = as = W*0.29u, pd = ps = 2*(W + nf*0.29u) (nf fingers of W/nf); layout folds the wide
* devices, and the delay capacitors' source and drain sit on vdd (no junction swing).

.subckt clkgen_inv a y vdd vss wn=1 wp=2 nf=1
* NMOS L 0.18 for the solver at cold (see above); PMOS at the minimum
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 nf={nf}
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+nf*0.29)} ps={2*(wn+nf*0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf}
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+nf*0.29)} ps={2*(wp+nf*0.29)}
.ends clkgen_inv

* NAND2: a is the input next to the output (the late-arriving RC input), b the one next to vss
.subckt clkgen_nand2 a b y vdd vss wn=2 wp=2
xmna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clkgen_nand2

* RC delay: res_high_po w 0.35 um, length l (325 Ohm a square plus about 0.7 kOhm of heads), into the gate of a
* pfet_01v8 of 4 x 3 um (about 80 fF over the ramp to mid-rail at tt) with source, drain and body at vdd
.subckt clkgen_rc a y vdd vss l=20
xr a y vss sky130_fd_pr__res_high_po w=0.35 l={l}
xc vdd y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends clkgen_rc

.subckt clkgen clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vdd vss
* clock input: c2 = not clk drives phase 2's NAND (5 fF) and c1's inverter (1.9 fF); c1 drives phase 1's NAND
xic2 clk c2 vdd vss clkgen_inv wn=1 wp=2
xic1 c2 c1 vdd vss clkgen_inv wn=0.5 wp=1

* ---- phase 1 ----
* gap: R 45 kOhm (l 47 um) with the 4 x 3 um PMOS: gap 2.60 ns at ff_cold against the 2 ns floor and 3.92 ns at
* ss_hot against the 5 ns ceiling, about equal room on both sides (clkgen bench, schematic)
xg2 p2b g2 vdd vss clkgen_rc l=47
* x1b drives x1 (2.9 fF), A of p1eb (16.7 fF) and y1's NAND (3.8 fF): 23 fF from a 5 fF input
xn1 g2 c1 x1b vdd vss clkgen_nand2 wn=2 wp=2
* x1 drives A of p1e (12 fF) from 2.9 fF
xi1 x1b x1 vdd vss clkgen_inv wn=0.75 wp=1.5
* p1e: 305 fF; B input 61 fF (fan-out 5), A input 12 fF (fan-out 5)
xa1e x1 a1e vdd vss clkgen_inv wn=3.2 wp=6.4
xb1e a1e p1e vdd vss clkgen_inv wn=16 wp=32 nf=4
* p1eb: 421 fF; B input 84 fF, A input 17 fF
xa1eb x1b a1eb vdd vss clkgen_inv wn=4.4 wp=8.8
xb1eb a1eb p1eb vdd vss clkgen_inv wn=22 wp=44 nf=4
* order: R 27 kOhm (l 28 um) with the 4 x 3 um PMOS: order 1.61 ns at ff_cold against the 1 ns floor; 2.45 ns at
* ss_hot costs that much phase width (clkgen bench, schematic)
xe1 p1eb e1 vdd vss clkgen_rc l=28
* y1 drives A of p1 (13.7 fF) and y1b (3.8 fF): 17.5 fF from a 3.8 fF input
xn1l e1 x1b y1 vdd vss clkgen_nand2 wn=1.5 wp=1.5
* y1b drives A of p1b (19 fF) from 3.8 fF
xi1l y1 y1b vdd vss clkgen_inv wn=1 wp=2
* p1: 345 fF; B input 68 fF, A input 13.7 fF
xa1 y1 a1 vdd vss clkgen_inv wn=3.6 wp=7.2
xb1 a1 p1 vdd vss clkgen_inv wn=18 wp=36 nf=4
* p1b: 482 fF; B input 95 fF, A input 19 fF
xa1b y1b a1b vdd vss clkgen_inv wn=5 wp=10
xb1b a1b p1b vdd vss clkgen_inv wn=25 wp=50 nf=4

* ---- phase 2: the same sizes and reasons, with c2 and the delay of p1b ----
xg1 p1b g1 vdd vss clkgen_rc l=47
xn2 g1 c2 x2b vdd vss clkgen_nand2 wn=2 wp=2
xi2 x2b x2 vdd vss clkgen_inv wn=0.75 wp=1.5
xa2e x2 a2e vdd vss clkgen_inv wn=3.2 wp=6.4
xb2e a2e p2e vdd vss clkgen_inv wn=16 wp=32 nf=4
xa2eb x2b a2eb vdd vss clkgen_inv wn=4.4 wp=8.8
xb2eb a2eb p2eb vdd vss clkgen_inv wn=22 wp=44 nf=4
xe2 p2eb e2 vdd vss clkgen_rc l=28
xn2l e2 x2b y2 vdd vss clkgen_nand2 wn=1.5 wp=1.5
xi2l y2 y2b vdd vss clkgen_inv wn=1 wp=2
xa2 y2 a2 vdd vss clkgen_inv wn=3.6 wp=7.2
xb2 a2 p2 vdd vss clkgen_inv wn=18 wp=36 nf=4
xa2b y2b a2b vdd vss clkgen_inv wn=5 wp=10
xb2b a2b p2b vdd vss clkgen_inv wn=25 wp=50 nf=4

* ---- reset buffers: static lines (about 0.4 pF each), only the release edge; 1/2 um gives it in a few ns ----
xir rst rsb vdd vss clkgen_inv wn=1 wp=2
xirs rsb rs vdd vss clkgen_inv wn=1 wp=2
.ends clkgen
