# bpf260 review table

One row for each finding of the design review of the plan (R1 to R14), for each case of the second review of
the plan and the specification (C1, C2), for each finding of the review of the first whole circuit (D1 to D10)
and, so far, for E1, E2 and E6 of the review of the drawn integrator and the model: the test, bench or run that
shows it, and its state now. "Met" names the run; "open" rows stand in
signoff/pending with their reason. Figures of the R and C rows are schematic unless marked; the D rows say
schematic or extracted (the drawn integrator in all six positions) for each figure.

| finding | shown by | state now |
|---|---|---|
| R1 phase plan, termination delays | tests/test_design.py (phase plan, both ranges' ideal response); bench model_ideal | met: model_ideal_db 0.0077 dB (model_ideal, no corner, ideal elements) |
| R2 reference is the switched ladder, not an RC equivalent | bench model_ideal: the z-domain model (model/ladder.py, the one implementation of the ladder's equations) with ideal OTAs and exact ratios against the ideal-element switched ladder (pulse response over 1.5 ms, DTFT); the model's time run against the same ladder's 200-cycle tone (tone bench's convention) | met: 0.0077 dB narrow, 0.0026 dB wide (model_ideal, CI run and sim on the model); the tone from reset 0.002 dB and 0.03 deg apart (ideal model against benches/ideal_ladder.py, narrow, 260 kHz, 2026-12-24 21:55) |
| R3 bw switches couplings, terminations and input only | tests/test_design.py (bw doubles exactly those paths; both unit sets' responses); the model bench in both ranges from the array's simulated capacitances (bwsel cell switching the legs) | met: bw_wide_khz 12.41 / 12.46 / 12.42 / 12.37 kHz and ripple_wide_db 0.55 dB or less at the four corners (model, sim of the model bench, 2026-12-24 23:49) |
| R4 bw exercised on transistors | bench tone_ideal: narrow 260 kHz, wide 260 and 255 kHz against the ideal ladder; own row sel_narrow_db | met: function_tt_db 0.779 dB (worst: narrow 260 kHz), narrow 255 kHz 10.25 dB under 260 kHz (tone_ideal, 100 cycles from reset, tt, extracted, `signoff sim` of 08:32); 0.426 dB and 16.8 dB on the first-cut schematic over 200 cycles (the first whole circuit's sign-off run) |
| R5 model check blind to centre error and unstable poles | own rows phase_err_deg (tone bench: transistors against the model's run of the same stimulus) and max_pole_radius (model bench, both ranges) | max_pole_radius met: 0.99858 to 0.99865 at the four corners (model, sim); phase_err_deg open: the tone bench runs outside CI for its time (pending; its figures there) |
| R6 inner resonators clip before the output | design script's node-peak table (every integrator scaled to the output's peak, both ranges); bench overload at ss_cold and ss_hot, own row recover_us, inner peaks printed | scaling met in the design script; overload on the extracted filter: recover_us 0 us at ss_cold and ss_hot, inner peaks at 0.5 Vrms 0.202 to 0.325 V a side, in the 2x burst up to 0.507 V a side (o5, ss_cold) (overload, extracted, `signoff sim design/overload.toml overload --corner ss_cold,ss_hot` of 2026-12-25 22:10 to 2026-12-26 01:53 at the converged solver set; under the first set, 2026-12-24 18:47, 0 us too; outside CI, pending recover_us) |
| R7 clock margin unmeasured | bench clkgen, own rows gap_ns, gap_max_ns, order_ns, width_ns at every corner | met at all four corners: gap 2.60 ns (ff_cold) to 3.92 ns (ss_hot), order 1.61 ns least, width 113.3 ns least (clkgen, schematic) |
| R8 switch resistance budget | bench tgate_ron, own row ron_max_ohm; bench settle (real switches) | ron_max_ohm 1247 Ohm at ss_cold, 2 Ron Cs 2.0 ns (tgate_ron, schematic); settle_ns 59.5 ns worst (ss_hot, I6) with the real switches (settle, schematic, sign-off run) |
| R9 bias fault and the five unchecked bias copies | benches settle, ota_gain, loop: worst of six positions, each with its bias copy; fault bias_master_ratio caught by idd_ma; fault bias_copy (one position's copy) caught by settle_ns | met on the extracted integ: settle, ota_gain and loop print the worst of six positions with their bias copies at every corner (README); fault bias_master_ratio caught by idd_ma in CI; fault bias_copy against settle_ns: with it I6 settles in 115.92 / 117.65 / 115.58 / 108.87 ns at tt / ss_cold / ss_hot / ff_cold against 100 ns (settle, extracted, `signoff sim` on a patched copy, 2026-12-24 15:40 to 16:10), once the settle bench's steadiness margin was mended (design notes, a planted fault lost to the settle bench's steadiness check); in CI: see the README's planted faults |
| R10 CI time | speed probes and the convergence study's runs (seconds, points and Newton iterations a period, whole filter); CI wall time and CPU-minutes, .ci/run prints both; all in the README | budget not met after four recorded attempts (docs/attempts/sim-cost-1.md to -4.md; the fourth, a clock generator with squared-up delays, found no cheaper converged set): at the converged solver set 2.29 s a period at tt and 2.38 s at ff_cold with the machine shared (study runs of 2026-12-25, extracted), 3.3 times the first set's Newton iterations; CI 84 minutes and 501 CPU-minutes on 8 cores (CI run of 522b4ba, nothing beside it; the run of 70259eb took 121 minutes with two tone runs beside it and the shorter benches at normal priority); the first set's CI took 89 minutes (CI run of 040df4e) |
| R11 OTA noise above kT/C | dr_db (model bench, stretch): the narrow passband's noise from kT/C of every switched path and each OTA's .noise (block runs), with the breakdown printed | missed (stretch): 55.48 / 56.42 / 53.40 / 55.72 dB at tt / ss_cold / ss_hot / ff_cold against 66 dB; at tt the OTAs give 1.27 mV and kT/C 1.00 mV of 1.61 mV rms, so the OTA noise is above kT/C as the finding feared (model, sim; pending dr-stretch) |
| R12 vcm = vdd/2 +-30 mV, settled within 10 us | bias cell (vcm divider, 2 x 5 kOhm after a start-up failure: design notes); startup bench (output common modes against vdd/2, own row cm_err_mv) | met: final output common modes within 22 mV of vdd/2 at every corner (startup, schematic, sign-off run) |
| R13 loop bench missed the hold phase | bench loop: both phases, both loops, operating point from a settled clocked transient, worst of six positions | met: pm_deg 65.7 deg worst (ff_cold, I4 hold), cm_pm_deg 91.5 deg worst, both ranges (loop, extracted, CI run of 04:15); the 65 deg budget is met at every corner |
| R14 reset shorted the CMFB sense capacitors | cmfb cell: no switch across the sense caps; the CMFB keeps running from the clock in reset and charges each sense cap to vcm - vbcm before the release (static ties to vcm were tried first and loaded vcm: design notes); own row startup_rst_us | met: startup_rst_us 0 at every corner, the common modes already within 20 mV at the release (startup, schematic, sign-off run) |
| C1 start-up ramped in reset could not see a common-mode latch | bench startup, run 1: supply ramp with rst = 0 throughout and the clock running, timed from the ramp at every corner (row startup_us); run 2, the reset release, kept as own row startup_rst_us; own row cm_err_mv catches a latch (final common mode far from vdd/2). The CMFB drives the OTA's output-branch sinks, not its tail, so it can pull the outputs down while the input pairs are off | already handled (the bench and the CMFB were built this way): no latch at any corner; startup_us 11.3 to 13.5 us from the ramp, final output common modes within 22 mV of vdd/2 (startup, schematic, sign-off run); a first run took 18.0 us at tt, the vcm divider was made stiffer (design notes) |
| C2 inputs near n x 4 MHz alias into the passband at full gain | bench alias (ideal-element ladder, tones at 3.74, 4.26, 7.74, 8.26 MHz): the gain there, own row alias_db; the interface (the bpf260 cell's pin list and the README's interface table) asks the source for 50 dB of attenuation around n x 4 MHz +-260 kHz; rejection_db unchanged | held: +0.115 dB from 3.74, 4.26, 7.74 and 8.26 MHz, the same as at 260 kHz (alias, ideal elements); requirement written into the interface; the datasheet, not built yet, must carry it (pending) |
| D1 whole filter converges slowly at cold | 64-period probes of the whole filter with ngspice's rusage, the clock generator's NMOS at L 0.15 and 0.18 (design notes, cold convergence); the tone bench's ff_cold figure within its minutes | fixed at the cause: the kit's nfet_01v8 at its 0.15 um minimum in the clock generator; at L 0.18 ff_cold takes 1.10 s a period and 5.5 iterations a point against 7.75 s and 16.8 (probe, schematic); the clkgen rows hold at all four corners (clkgen, schematic); the tone run at ff_cold gives its figure within its minutes: 3,117 periods in 53 minutes beside six other runs, +2.18 dB (tone, extracted, `make tone` of 09:07; tt 50, ss_hot 50, ss_cold 59 minutes); the tone bench runs outside CI for CI's time (pending) |
| D2 OTA swing collapses at 1.62 V hot | own row swing_drop_db (ota_ac, every corner); overload's recover_us at ss_cold and ss_hot (`make overload`, outside CI for its time) | open after three recorded attempts: swing_drop_db 3.4 / 5.7 / 9.6 / 2.9 dB at tt / ss_cold / ss_hot / ff_cold against 6 dB (ota_ac, schematic; 27 dB at ss_hot before), the attempts in the row's out_of_reach list; recover_us 0 us at ss_cold and ss_hot on the extracted filter (overload at the converged solver set, run of 2026-12-26 01:53, outside CI; 175.6 us at ss_hot in its first form, schematic); the same cause misses at the ff 125 C 1.62 V crossing (design notes, crossings); all pending. The model carries the compression: the gain against differential output from the block runs (76.6 dB at rest to 73.1 dB at 0.9 V and 35.5 dB at 1.4 V at tt, extracted), in its time run for dr_db |
| D3 no transistor figure sees mismatch | own row offset_mv, 5 fixed-seed samples at tt (offset, now 440 periods for CI's time); psrr (3 samples, outside CI) and a trace of its worst sample with parts of the filter on a clean supply | offset met: 0.07 to 1.70 mV against 20 mV (offset, 1,200-period version, schematic; the extracted figures in the README); psrr 18.37 / 23.26 / 23.75 dB against the stretch 30 dB at the converged solver set (psrr, extracted, `make psrr` of 2026-12-25 12:10 to 13:41); the first set's run gave 23.48 / 21.03 / 4.78 dB, and its trace of sample 3 (design notes, supply rejection: not the clock generator; two supply paths of about 75 mV each cancelling to 6.3 mV) followed that set's error; the worst sample at the converged set is not traced (pending, psrr-stretch) |
| D4 main job runs its benches one after another | `make`: a make target per bench, run side by side on the machine's cores, wall time printed | built; its wall time on this design is not measured yet |
| D5 crossings unrun | `make crossings` (design/crossings.toml: ff 125 C 1.62 V; ss with low res and cap; ff with high res and cap), each block's bench at the three at once | run in full (design notes, crossings, 09:31): clkgen, tgate_ron, ota_gain, loop, idd and startup met at all three; ss_lowrc and ff_highrc met throughout (settle 67.0 / 73.9 ns); at ff_hot_low swing_drop_db 9.2 dB missed and a settle edge step stops 51.5 mV short (no settle figure), the D2 cause (pending, crossings) |
| D6 stability shown for the narrow range only | loop runs both ranges' loads and prints the worst; settle and ota_gain ran both and found the same worst within 0.4 ns and 0.001 dB at every corner (settle replay, ota_gain CI run), so for CI's time they now run the narrow range only | met: pm_deg 66.4 / 67.5 / 68.3 / 65.7 deg at tt / ss_cold / ss_hot / ff_cold, cm_pm_deg 91.5 deg least (loop, extracted, sign-off run of 02:53); the worst hold phase is I4 |
| D7 settling measured where it is easiest | settle: steps about vcm and out to vcm +-0.45 V a side and back, both edges, worst reported | met: settle_ns 70.8 / 78.5 / 79.7 / 57.9 ns, the edge steps the slower (settle, extracted, replayed with the 1 ns end guard on the sign-off run's records) |
| D8 overload moves its own reference | overload: reference held steady within 0.1 dB over the 16 cycles before the burst; inner peaks printed; the reference is the filter's own quarter-amplitude run (the extracted filter rings up unlike the ideal ladder), and the burst is at cycles 250 to 270 of 340, after the ring-up's beat (design notes, overload) | met outside CI: recover_us 0 us at ss_cold and ss_hot, reference steady within 0.009 / 0.020 dB (overload, extracted, `signoff sim design/overload.toml overload --corner ss_cold,ss_hot` of 2026-12-25 22:10 to 2026-12-26 01:53 at the converged solver set; 0.041 / 0.019 dB under the first set, 2026-12-24 18:47); the earlier forms gave no figure on the extracted filter (reference spread 0.49 dB against the ideal ladder; 0.15 / 0.12 dB with the burst at cycle 100); not in CI for its time (pending, recover_us) |
| D9 T-networks carry no parasitics | estimated wire loads in the generated tnet (centre, bottom plates, a-to-b, and the plate fringe the drawn array extracts); the design script's table against a-to-b coupling | met: the table in the design notes (notch 278.76 kHz at 0 fF to 279.30 kHz at 2 fF a path; keep a-to-b under about 1 fF). The model's T-network term: every path's effective capacitance from an AC run of the array's netlist with its estimated wire loads at the corner and seed (block runs), or from unit counts with the parasitics as terms (model.ladder.from_units) |
| D10 reset holds the CM only with the clock running | startup run 3: rst released at 20 us, clock held low until 25 us, own row startup_late_us at every corner; the interface requires the clock during reset | met: startup_late_us 3.31 / 4.85 / 4.34 us at tt / ss_cold / ss_hot (startup, extracted, sign-off run of 02:53); with the clock held the common modes sit near 1.65 V (startup, schematic) |
| E1 the model's Cs/Ci counts charge that the clocked integrator gives back | benches/transfer.py: one transient of the whole filter with the ladder cut open, every path's source a bench source stepping in plus-minus pairs (Hadamard rows), under the real clock generator, bias and range select at the corner and seed, both ranges; a least-squares fit a position gives each path's charge a period over Ci, the loss a period and the offset; the model (from_coefficients, model_terms) takes them; tests/test_transfer.py (known coefficients back in either order, each kind's sample instant, an unknown path, garbled or short records, a growing charge fail), tests/test_model.py (coefficients give the unit ladder, a sign against the topology fails); its solver study benches/transfer_convergence.py | fixed in the model: the resonators' Cs/Ci 0.4045 to 0.4052 at tt against the AC deck's 0.40645 (0.3 to 0.5% under it), the model's run of the tone's stimulus 6.7 / 0.7 / 1.4 / 8.6 deg and 0.34 / 0.02 / 0.10 / 0.48 dB from the transistor runs of `make tone` (12:10) at tt / ss_cold / ss_hot / ff_cold, against 50 to 64 deg before; on the schematic at tt 8.3 deg against 47.4 (model bench, sims of 2026-12-25 18:26 to 18:42, extracted; 18:31 schematic); the clocked run within 2.5e-5 of reltol 1e-4 (transfer_convergence, tt, 18:29). Every model row at the four corners moved (README: centre 258.99 to 259.56 kHz, notch 277.76 to 278.35 kHz, 0.35 kHz over its floor at ss_cold). Open: phase_err_deg is the tone bench's, which has not been run again with this model (pending) |
| E2 whole-filter solver set not converged at fast process | the convergence study (benches/convergence.py, design/convergence.toml, `make convergence`): 500 periods of the tone from reset at tt, ss_cold, ss_hot, ff_cold and ff 1.98 V 27 C under eight solver sets, each against reltol 1e-4 with trtol 7, with seconds, points and Newton iterations a period; the table in the design notes (whole-filter convergence); tests/test_convergence.py | fixed: every whole-filter deck takes reltol 1e-3 with trtol 2.5, within 0.01 dB and 0.7 deg of the reference at all five corners, at 3.3 times the first set's Newton iterations (the first set was 0.78 dB and 20 deg off at ff 27 C, 1.05 dB at ff_cold; extracted, study runs of 2026-12-25); the CI rows rerun at it (CI run of 70259eb: function_tt_db 0.752 dB, startup and offset rows met); outside CI, the tone at four corners (`make tone` of 2026-12-25 12:10 to 14:33: transistors -0.67 to -1.00 dB, tone_agree_db 0.474 to 0.647 dB, met at all four; ff_cold's +2.18 dB under the first set was the solver's) and psrr (`make psrr` of 2026-12-25 12:10 to 13:41) rerun at it; overload rerun at it (overload, extracted, `signoff sim design/overload.toml overload --corner ss_cold,ss_hot` of 2026-12-25 22:10 to 2026-12-26 01:53 at the converged solver set: recover_us 0 us at both, met outside CI; pending recover_us for CI) |
| E6 the model's block runs refused the schematic | `signoff sim signoff/bpf260.toml model --corner tt --schematic --samples 0`, whose block runs the tone bench shares; tests/test_blocks.py (a cell without stray coupling gives zero; a real negative coupling still fails) | fixed: a stray coupling within 0.01 fF of zero counts as zero; on the schematic at tt the model bench ran through (centre 259.85 kHz, notch 279.27 kHz, model with schematic block runs, sim of 2026-12-25 06:54); and `signoff sim design/tone.toml tone --corner tt --schematic` ran through (2026-12-25 12:20 to 13:55, every block as schematic, 3,117 periods at 1.64 s a period): transistors -0.93 dB and -59.1 deg, the model on schematic block runs -106.5 deg, err_db 0.754 dB (tone_agree_db met on the schematic), phase_err_deg 47.4 deg (missed, as on the extracted filter: model-accuracy) |
