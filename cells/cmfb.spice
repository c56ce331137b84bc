* cmfb: switched-capacitor common-mode feedback of one bpf260 integrator OTA (schematic).
* Sense caps cse_p (outp to cmc) and cse_n (outn to cmc) are always across and average the outputs onto cmc, the
* gate of the OTA's output-branch sinks. One set of refresh caps (cr_p, cr_n): in p2 each is charged between vcm
* (output side) and vbcm (cmc side); in p1 it is put across its sense cap and shares charge with it. In steady state
* each sense cap holds vcm - vbcm, the output CM sits at vcm and cmc at what the sinks need. A sense error shrinks
* by cse/(cse + cr) = 2/3 a clock period (time constant about 2.5 periods, 0.6 us). Single-sampled: 12 MOSFETs
* against 38 of the double-sampled form, which cost the whole filter's run time (the design review, R10).
* Reset (the design review, R14): the CMFB has no reset switch of its own. The clock runs while rst = 1 (the
* interface requires clk from power-up and in reset), so the refresh caps charge each sense cap to vcm - vbcm
* within a few periods and the output CM is at vcm when rst falls: the release needs no CM recovery, and the sense
* caps are never shorted. A first cut tied the outputs to vcm and cmc to vbcm while in reset: the twelve outputs'
* common-mode current then flowed into the 25 kOhm vcm divider and lifted vcm 44 mV at tt (design notes). With
* rst = 0 the CMFB pulls a high output CM down through the sinks, with the input pair off or on (it does not act on
* the tail).
* Capacitors: sky130_fd_pr__cap_mim_m3_1 units of 5 x 5 um (53 fF), each its own instance; c0 (top plate) on the
* cmc side, c1 (bottom plate) on the driven side. Sense 2 units a side (106 fF), refresh 1 unit (53 fF): the sense
* side is 212 fF against the sinks' gate on cmc.
* Switches (Ron sweep, schematic, 1 mV across, 0.3-1.5 V; ss_cold = ss, 1.62 V, -40 C):
*   cmc side (cmc, vbcm at 0.5-0.7 V): one nfet_01v8_lvt 1 u / 0.15 u, Ron 5.5 kOhm at 0.7 V ss_cold (the standard
*     nfet gives 26 kOhm there and 290 kOhm at 0.8 V);
*   output and vcm side (mid-rail, outputs vcm +-0.45 V): lvt pair n 1.5 u / p 3 u (the tgate cell's small size),
*     Ron at most 8.9 kOhm over 0.3-1.5 V at ss_cold; the standard pair has a dead zone at mid-rail there. With a
*     refresh unit: 2 Ron C under 1 ns against a 110 ns phase;
* Junction areas: ad = as = W*0.29u, pd = ps = 2*(W + 0.29u).
* Ports: outp outn the OTA's outputs; cmc the sinks' gate; vcm, vbcm the references; p1 p1b p2 p2b the clock's
* phases, which must run for the CMFB to hold the output CM, in reset too: with the clock static one refresh set
* stays on its phase, cmc gets no refresh and the outputs rise to about 1.65 V (tt, bench startup, late-clock run).
.subckt cmfb outp outn cmc vcm vbcm p1 p1b p2 p2b vdd vss
* sense caps
xcse_p1 cmc outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcse_p2 cmc outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcse_n1 cmc outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcse_n2 cmc outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* refresh caps: t = output side (bottom plate), b = cmc side (top plate)
xcr_p b_p t_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr_n b_n t_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* p1: refresh caps across the sense caps (output side: lvt pairs, cmc side: lvt NMOS)
xs1pn t_p p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1pp t_p p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1nn t_n p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs1np t_n p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1bp b_p p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1bn b_n p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p2: refresh caps charged to vcm (output side) and vbcm (cmc side)
xs2pn t_p p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2pp t_p p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2nn t_n p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xs2np t_n p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2bp b_p p2 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2bn b_n p2 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire loads: none here; the extracted netlist of the drawn integ carries them
.ends cmfb
