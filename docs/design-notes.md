# bpf260 design notes

Each design failure met so far: its symptom, its cause, and the fix. Figures name the run that made them and
say schematic, extracted or model.

## Kit devices instanced as plain MOSFETs
- Symptom: ngspice stopped with "could not find a valid modelname" on the T-network reset switches (tnet, written
  by the design script) and on the range-select switches (bwsel).
- Cause: the kit's devices are subcircuits (sky130_fd_pr__nfet_01v8 and the rest wrap the BSIM4 model), so a
  device line must instance them with an `x` prefix; these lines started with `m`.
- Fix: every device line is `xm...`; the design script writes `xmr...` for the reset switches, and benches/run.py
  fails a run whose log holds that message.

## Transmission gate dead at mid-rail at ss_cold
- Symptom: standard nfet_01v8/pfet_01v8 transmission gates reached 33 kOhm at 0.81 V and 300 kOhm at 0.90 V
  (tgate_ron, ss_cold, schematic, W 5/5 um), far over the 1.5 kOhm of the switch budget (design review R8).
- Cause: at 1.62 V and -40 C the two thresholds with body effect add up to more than the supply, so neither
  device conducts around mid-rail.
- Fix: the _lvt pair, NMOS L 0.15 um and PMOS L 0.35 um, W 10/20 um: 1.24 kOhm peak (tgate_ron, ss_cold,
  schematic). The CMFB's switches still used the standard pair in the first cut; see the CMFB's own note.

## Whole-filter simulation far slower than its budget
- Symptom: the first whole filter took 3.07 s per clock period at tt on one core (speed probe: 120 periods from
  reset, 260 kHz tone, schematic, ngspice 45), against 0.25 s of the architecture's budget (design review R10);
  a 200-cycle tone run (3,117 periods) would take 2.7 hours.
- Cause: 766 MOSFETs (the clock generator 172, the six CMFBs 228 with a double-sampled refresh of transmission
  gates) at 2.4 ms of device evaluation per Newton iteration, and 174 time points a period with 5.4 iterations
  each at ngspice's default tolerances (rusage of a 12-period run: 2,084 accepted points, 11,339 iterations).
- Fix, in part: fewer devices in the CMFB and the clock generator, and wider tolerances on every whole-filter
  deck, chosen against the ideal-element ladder (400 periods of a 260 kHz tone from reset, tt, schematic;
  deviation of the last 80 output samples over their amplitude, accepted points, seconds on a loaded machine):
  defaults 174 points a period (12-period run); trtol 25 with reltol 3e-3: 43%, 56 a period, 446 s;
  trtol 12 with reltol 3e-3: 4.7%, 78, 603 s; trtol 18 with reltol 2e-3: 5.6%, 78, 550 s; trtol 12 with reltol
  2e-3: 1.5%, 90, 590 s; trtol 25 with reltol 1e-3: 0.9%, 90, 639 s (kept, with abstol 0.1 nA and vntol
  10 uV). The reltol carries the switched charge; the truncation tolerance costs little accuracy. Gear
  integration doubled the points; KLU and device bypass did not pay. The figure that remains is in the README;
  the budget is not met.

## Clock generator too costly to simulate
- Symptom: the first clock generator held 172 of the filter's 766 MOSFETs, and its own bench took 7 min 25 s at
  tt (clkgen, tt, schematic).
- Cause: delay lines of inverters loaded by MOS capacitors (4 devices a stage, 18 stages), four-stage drivers,
  and 160 separate switch instances as the bench's load.
- Fix: NAND gating against the other phase's delayed late complement, resistor-capacitor delays (res_high_po
  into a PMOS gate), three-stage drivers at a fan-out near 5: 68 MOSFETs; the bench's load lumped per line with
  the summed gate width of the real switches (14 s a corner).

## Non-overlap spread too wide with a MIM delay capacitor
- Symptom: with a 7 x 7 um MIM capacitor on the delay resistor, the gap was 1.87 ns at ff_cold and 3.94 ns at
  ss_hot (clkgen, schematic), a ratio of 2.1 that left little room inside the 2 to 5 ns window (design review R7).
- Cause: the kit's resistor and MIM corners move together (both high at ss, both low at ff); the same 41 kOhm
  into a bare capacitor gave 2.32 ns at ff_cold and 4.18 ns at ss_hot to mid-rail.
- Fix: a PMOS gate as the delay capacitor, whose oxide the kit's corners hold: gap 1.77 / 2.70 / 2.14 ns at
  ff_cold / ss_hot / ss_cold on the same resistor (ratio 1.5); the resistors then set for 2.60 ns at ff_cold and
  3.92 ns at ss_hot.

## A failed measure dropped silently from a worst-of
- Symptom: in the clkgen deck's two-duty loop, a measure that failed in one run was left out of the list, and
  the minimum came from fewer values.
- Cause: ngspice's `$&` of a missing vector expands to nothing.
- Fix: the figures are printed only when all 12 values are present; otherwise the run prints none and fails.

## A multiplier on a kit device does not lump its gate charge
- Symptom: `m=12` on a pfet_01v8_lvt gave 33 fC of gate charge instead of 397 fC (a gate-charge deck, tt); on the
  nfet it scaled correctly.
- Fix: a lumped load is one device with the summed width, which matches separate devices within 0.5%.

## The ideal ladder's switch stalled under the sign-off's compatibility mode
- Symptom: the ideal-element ladder driven by a tone stopped at 574 us with "Timestep too small" at o1p under
  signoff (whose start-up file sets ngbehavior=hsa), and ran through without it.
  With the hysteresis removed, a 3.74 MHz input still stopped the same way at 301 us.
- Cause: trapezoidal integration ringing on the ideal amplifiers' nodes after the 10 Ohm switches close, at the
  ladder's reltol of 1e-5, helped by the switch model's 0.1 V hysteresis.
- Fix: no hysteresis (vh 0) and Gear integration in the ideal ladder; model_ideal_db went from 0.0094 to
  0.0077 dB (model_ideal, ideal elements), and the five alias runs give the same 260 kHz gain to 0.001 dB, as
  exact sampling should.

## vcm pulled up while in reset
- Symptom: with rst high, vcm sat at 1.098 V at tt and 1.29 V at ff_cold in the operating point (vdd/2 = 0.90
  and 0.99 V) with the first cells; with the reworked CMFB, 0.981 V at t = 0 and still 0.944 V after 2.5 us of
  clocked reset at tt, 44 mV over vdd/2 against the +-30 mV budget (settle bench's operating point and a scratch
  reset run, tt, schematic). After release vcm and the output common modes recover with about 1.5 us.
- Cause: reset ties all twelve OTA outputs to vcm while each cmc is held at vbcm, so the outputs' common-mode
  current imbalance (folding sources against the sinks at their nominal gate) flows into the 25 kOhm vcm divider.
- Fix: see the CMFB's reset note below.

## CMFB too costly to simulate
- Symptom: 38 MOSFETs in each of the six CMFBs (228 of the filter's 766), a double-sampled refresh built of
  transmission gates; the whole filter ran at 3.1 s a clock period (speed probe, tt, schematic).
- Fix: one refresh set (sense caps always across; refresh caps charged to vcm and vbcm in p2 and put across in
  p1), NMOS-only _lvt switches on the cmc side (0.5 to 0.7 V) and small _lvt pairs on the output side: 15
  MOSFETs, then 12 once the reset ties went (below). The whole filter holds 506 MOSFETs (a count of the cells' device lines).

## CMFB reset ties loaded vcm
- Symptom: see "vcm pulled up while in reset" above: vcm 44 mV over vdd/2 during reset at tt, 0.3 V at ff_cold,
  and a common-mode recovery of about 20 periods after the release (loop and settle benches' start-up, schematic).
- Cause: the static ties (outputs to vcm, cmc to vbcm) pinned both ends of the common-mode loop, so the OTAs'
  output common-mode current had nowhere to go but the vcm divider.
- Fix: no reset switch in the CMFB. The clock runs in reset, so the CMFB keeps working and charges each sense cap
  to vcm - vbcm through the refresh caps before the release (R14 still holds: the sense caps are never shorted,
  and the release needs no common-mode recovery); reset still shorts each Ci and ties the T-network centres.

## OTA gain falls at the swing's extremes
- Symptom: 9.4 dB less gain at outputs vcm +-0.45 V than at vcm (ota_ac, tt, schematic), against 6 dB of the
  budget.
- Cause: the vcp generator left the folding sources 0.26 V, so the PMOS cascode of the high output had 0.19 V at
  vcm + 0.45 V and went into triode (gm/gds 31 instead of 206).
- Fix: the triode devices of the vcp (L 0.9 um) and vcn (L 1.6 um) generators moved: 5.7 dB at tt, 3.3 dB at
  ff_cold. Still open at 1.62 V: 9.0 dB at ss_cold and 27 dB at ss_hot (ota_ac, schematic); the bias generators
  must track better with temperature, or the stacks need less VDSAT.

## Hold-phase margin with the real position loads
- Symptom: 57.8 deg at I4 in its hold phase (loop, tt, schematic, with 0.51 pF output caps and 75 um cascodes).
- Cause: the ladder's hold-phase load is lighter than the generic network of the first OTA bench (I4: 0.35 pF on
  the output, nothing on the summing node), so the hold crossover reached 129 MHz.
- Fix: 0.81 pF output caps and 50 um cascodes: 64.7 deg (loop, tt); the settling-phase crossover falls to 41 MHz
  at I4 and 28 MHz at I6, and settling still holds.

## Loop bench: frozen operating point off the transient's state
- Symptom: with 10 GOhm bench-only DC paths the frozen operating point sat 22 mV from the clocked transient's
  state (tt), 26 mV with 100 MOhm at ss_hot.
- Cause: junction and off-switch leakage into the summing nodes.
- Fix: 10 MOhm paths fed from controlled copies of the outputs, which don't load the OTA: within 0.5 mV.

## Slow start-up: vcm dragged by the switched capacitors
- Symptom: after a 10 us supply ramp with rst low, the output common modes took until 18.0 us to stay within
  20 mV (startup, tt, schematic; row startup_us at most 20), with an overshoot to 0.94 V; vcm itself went 40 mV
  over vdd/2 and took 10 us to come back (scratch start-up run, tt, schematic).
- Cause: every phase the Cs left plates, T-network legs and CMFB refresh caps dump onto vcm, about 10 pF at
  4 MHz (some 25 kOhm); against the divider's 25 kOhm Thevenin they drag vcm towards their common mode, and the
  CMFB, which refers to vcm, follows it.
- Fix: a divider of 2 x 5 kOhm (2.5 kOhm Thevenin, 180 uA at 1.8 V): startup_us 11.3 us (startup, tt,
  schematic), supply current 1.61 mA (idd, tt, schematic).

## Overload bench measured the corner's gain error, not the overload
- Symptom: the first overload run (ss_cold, schematic) ended with no figure: its first 4-cycle window began before
  the ideal ladder's first sample, and, that fixed, "the record ends outside the band": the transistors stayed
  more than 0.5 dB from the ideal ladder to the end of the record.
- Cause: at ss_cold the transistor filter's passband gain sits 0.35 to 0.7 dB under the ideal ladder's with no
  overload at all (finite OTA gain and settling; tone at ss_hot shows -0.98 dB), so "back within 0.5 dB of the
  ideal" could never be met; and the windows started at the first sample's time.
- Fix: recovery is counted back to the transistors' own error before the burst (within 0.5 dB, for good), and the
  windows end from the 5th cycle on. Replayed on that run's records: the error before the burst -0.70 dB, its
  largest move from the burst on 0.35 dB, recover_us 0 (it never left the band); the 2x burst of 20 cycles lifts
  the output to 1.09 V differential peak (+-0.54 V a side, over the +-0.45 V of the swing budget).

## The whole-filter tone run at ff_cold outran a time limit in the bench
- Symptom: in the sign-off run the tone bench gave no figure at ff_cold: ngspice was stopped after 3,600 s.
- Cause: benches/run.py gave every ngspice run a 3,600 s limit of its own, and at ff_cold (1.98 V, -40 C: the
  fastest edges, the most time points) the 3,117-period run needs more than that on a full machine; a limit in
  seconds also depends on the machine's load.
- Fix: no time limit in the bench; the bench's `minutes` in the sign-off configuration bounds the run.

## ff_cold: the whole filter converges slowly (design review D1)
- Symptom: the 3,117-period tone run at ff_cold did not finish in 60 minutes, in two sign-off runs; a 12-period
  run of the same deck with rusage took 3.7 s a period: 147 accepted time points a period and 20 Newton iterations
  a time point, against 90 and 6 at tt (ff_cold, schematic). ngspice's default tolerances, or the whole-filter
  set without the wider trtol, change neither figure by more than 10%. The design review traced it to the clock
  generator (ideal phase sources in its place: 3.0 iterations a point at ff_cold).
- Hunt: the clock generator's logic is all minimum-length devices. A 64-period probe of the whole filter from
  reset (40 periods of reset, 24 of a 260 kHz tone, trtol 25 set, ngspice rusage, schematic, 8 cores shared)
  with the clock generator's NMOS at L 0.15 and at L 0.18, nothing else changed: ff_cold L 0.15 7.75 s a period,
  194,520 iterations for 11,585 accepted points (16.8 a point), 2,125 rejected; ff_cold L 0.18 1.10 s a period,
  25,415 iterations for 4,610 points (5.5 a point), 119 rejected; tt L 0.15 0.91 s a period, 5.0 a point.
- Cause: the kit's nfet_01v8 at its 0.15 um minimum length, at -40 C with the fast process, where the clock
  generator's inverters and NANDs switch: Newton loses the edge there and the step is cut again and again.
  The same device at 0.18 um converges as at tt.
- Fix: every NMOS of the clock generator at L 0.18 (cells/clkgen.spice). The logic is 3% slower; the clkgen rows
  hold at all four corners (gap 2.72 ns at ff_cold to 4.04 ns at ss_hot, order 1.69 ns least, width 113.1 ns least;
  clkgen bench, schematic). KLU in place of the default sparse solver was tried on the same probe and is slower:
  at tt 2.33 s a period with trtol 25 (13 iterations a point) against 1.26 s without it; with ngspice's default
  trtol (7) it failed the operating point at ff_cold with L 0.15 (timestep too small) and took 12.2 s a period
  at tt (5,181 rejected points in 64 periods). KLU stays off.

## Stability and settling in the narrow range only (design review D6)
- Symptom: loop, settle and ota_gain loaded each position as in the narrow range; the wide range's doubled
  T-networks lose their switched legs, so the hold-phase output loads fall (I4: 348 to 218 fF a side).
- Fix: each of the three benches runs both ranges' loads and prints the worst. At tt (schematic, this design):
  pm_deg 62.82 deg, the worst now I4 hold in the wide range (64.66 deg narrow); settle_ns 47.50 ns, I1 narrow
  (47.35 ns wide); ota_gain 75.36 dB, the same in both ranges within 0.001 dB (loop, settle, ota_gain, tt).

## Settling measured only about vcm (design review D7)
- Symptom: the settle bench stepped between +-0.25 V differential, never near the swing's edge.
- Fix: after 28 steps about vcm the bench walks each output out to the edge (differential +-0.9 V, vcm +-0.45 V a
  side) and back, four steps at each edge in both directions, and reports the worst of all groups; each group
  must end steady (its last two steps to a level within 1 mV) and within 50 mV of its nominal level. At tt
  (schematic): about vcm 39.9 ns worst (I6), top edge 47.0 ns, bottom edge 47.5 ns (I1, settle, tt): the edge
  steps are the slower ones.

## T-networks without parasitics (design review D9)
- Symptom: cells/tnet.spice had no wire loads; a T's Ceff is 5 to 19 fF, so a fraction of a femtofarad between
  its a and b nets is a percent-level error.
- Fix: the design script writes estimated wire loads into tnet (design/ladder.py WIRE_*: 1.5 fF on each centre,
  1.0 fF a unit of bottom plate, 0.05 fF a-to-b a path) and prints the response with them and a table against
  a-to-b coupling (every path alike; design script run): 0 fF narrow ripple 0.543 dB, notch 278.76 kHz;
  0.5 fF 0.376 dB, 278.90 kHz; 1 fF 0.255 dB, 279.05 kHz; 2 fF 0.109 dB, 279.33 kHz, rejection 57.1 dB; the
  centre moves by under 0.01 kHz. So the drawn array must keep each T's a and b nets within about 1 fF of each
  other for the notch to stay within its 0.5% window (277.41 to 280.19 kHz) with room for the ratio errors.

## Whole-filter figures carry the solver's error
- Symptom: the same 800-period run of a 260 kHz tone from reset (narrow range, schematic, the first-cut OTA),
  held against the ideal-element ladder's run of the same stimulus, gives different answers with the solver's
  tolerances (a probe bench outside the sign-off, one ngspice run each, the machine full):
  tt: trtol 25 (the whole-filter set) -0.983 dB, +23.2 deg, 0.65 s a period; trtol 7 (ngspice's default)
  -0.834 dB, +25.1 deg, 1.12 s; reltol 1e-4 -1.125 dB, +36.4 deg, 3.56 s.
  ff_cold: trtol 25 -0.141 dB, -6.6 deg, 0.68 s; trtol 7 -0.358 dB, +5.6 deg, 1.10 s; reltol 1e-4 -1.022 dB,
  +26.1 deg, 3.76 s.
- Cause: at reltol 1e-3 each period's charge transfer is solved to about 0.1%, and a resonator with a Q near 40
  keeps what each period leaves over some 200 periods: the tone's amplitude and phase move with the tolerances.
  The earlier choice of trtol 25 was cleared over 400 periods against the ideal ladder (0.9%), too short a run to
  show this. The tight runs agree between the corners (-1.0 and -1.1 dB, 26 and 36 deg), the loose ones do not.
- Fix: open. At reltol 1e-4 a 200-cycle tone run (3,117 periods) takes about 3.2 hours a corner, so CI keeps the
  whole-filter set (reltol 1e-3, trtol 25, 0.65 s a period) and every whole-filter figure is read with an error
  of up to 0.9 dB and 30 deg against what tighter tolerances give (signoff/pending, sim-accuracy). Not tried
  yet: reltol 3e-4, and whether reltol 1e-4 is itself converged (no run at 3e-5).

## OTA swing at 1.62 V (design review D2)
- Symptom: the OTA's gain at outputs vcm +-0.45 V fell 27 dB under its gain at vcm at ss_hot (9.0 dB at ss_cold)
  against the 6 dB budget (ota_ac, schematic).
- Causes met on the way (schematic, ota_ac unless named): (1) after the stacks were resized the bias replicas
  still had the old finger counts, so the folding sources ran at twice their current (416 uA an OTA, 59 dB):
  the replicas were resized to the new densities; (2) triode-device generators for vcp and vcn lost swing when
  hot (27 to 31 dB at ss_hot: the triode's resistance rises with temperature, the folding sources took 0.26 V
  and left the cascode 0.12 V): replaced by diode-connected cascode replicas standing on taps of the vcm
  resistor string; (3) taps at vdd/8 gave 6.9 dB at ss_cold (0.207 V on the bottom device against the 0.18 to
  0.19 V it wants at 1.62 V): taps at 0.115 vdd give 5.7 dB; (4) a replica at half density met the swing row only
  by taking the gain at vcm to 68.4 dB, under the 70 dB row: rejected; (5) the tap ratio first came from shorter
  end resistors, which would tie it to the resistors' end and body resistances tracking: now 13 equal units.
- State: 3.4 / 5.7 / 9.6 / 2.9 dB at tt / ss_cold / ss_hot / ff_cold (ota_ac, schematic): ss_hot stays over the
  row after three recorded attempts (the row's out_of_reach list); at 1.62 V and 125 C each output stack has
  0.36 V for two devices and the high output's PMOS cascode falls to gm/gds 27. A two-stage OTA (one device per
  rail at the output) is the remedy left, not a bias.

## The drawn integrator (layout/integ.tcl)
- Finger width: the first build was 296 um tall and LVS found every port shorted: the device generator's w is one
  finger's width and the script passed the total W. Fixed.
- Wiring channels ended one row above the tail device, leaving its gate and drain open in LVS. Fixed.
- MIM rules (capm.2b, capm.2b_a, capm.11: bottom plates 1.2 um apart, a capacitor 1.34 um from another net's
  metal 3): unit pitch 6.5 um with a 0.14 um plate enclosure, 4.3 um exit zones, one shared vss plate under both
  load capacitors, channels moved outward.
- Via enclosure (thousands of errors with bare 0.26 um via pads): 0.32 um metal 1 and metal 2 pads. Metal 1
  minimum area on the unused gate pads of the short switches: pads widened (turning the contacts off moved the
  channel off the cell's centre).
- Mirror asymmetry: lp/ln to vss 25.1/28.2 fF, then sp/sn 32.1/36.3 fF, from the bus order; buses reordered so
  every net has the same distance to the ring, plus two vss shield lines: all mirror pairs within 10% or 2 fF.
- The integ_gain bench found summing nodes at 0.09 V at ss_hot: the switches' junction leakage at 125 C through
  its 10 GOhm DC paths; now 10 MOhm from buffered copies of the outputs, which do not load them.
- Extracted, each finger is its own device (633 kit devices in the filter's sign-off netlist): the benches merge
  identical parallel fingers and MIM units into one instance each (m = mult = N, each net's junction area kept;
  177 devices): the same circuit at nominal; under mismatch a merged device draws once, with the kit's
  1/sqrt(w mult) scaling of N fingers, where the fingers would have drawn N times (benches/run.py,
  tests/test_merge.py).

## Crossings outside the four corners (design review D5): run in part
- Command: `make crossings` (design/crossings.toml: ff_hot_low ff devices, 1.62 V, 125 C, res and cap low;
  ss_lowrc ss devices, 1.8 V, 27 C, res and cap low; ff_highrc ff devices, 1.8 V, 27 C, res and cap high). It was
  started at the lowest priority beside a whole sign-off run and stopped during its first crossing; what ran:
  ff_hot_low: clkgen gap 3.23 ns, gap_max 3.23 ns, order 2.03 ns, width 114.5 ns (met); tgate_ron 399 Ohm (met);
  ota_ac swing_drop_db 9.20 dB against 6 dB (missed, the same cause as ss_hot: 1.62 V at 125 C);
  settle, ota_gain and loop ran out of their minutes starved of the machine, idd and startup were stopped.
  ss_lowrc and ff_highrc were not reached. The crossings stay open in signoff/pending.
- Fix: none yet for the swing at ff_hot_low (as for ss_hot, a two-stage OTA is the remedy left).

## Late clock after reset (design review D10)
- Symptom: with the clock held low from power-up through reset and its release, every output common mode sits at
  1.65 to 1.66 V at tt, up to 760 mV over vdd/2 (startup run 3, schematic).
- Cause: the CMFB is switched-capacitor; with the clock static no refresh reaches its sense capacitors, cmc drifts
  and the output-branch sinks turn off.
- Fix: the interface requires the clock from power-up and during reset (the port text of cells/bpf260.spice and
  cells/cmfb.spice); the start-up bench's third run shows a late clock recovering: 2.2 us from its start at tt
  (startup, schematic), own row startup_late_us at every corner.

## Offset bench's input check
- Symptom: the first two offset samples ran 11 minutes each and then stopped on "the input is not zero" (68 and
  134 uV).
- Cause: the check read the input pins, which carry the switches' sampling kickback through 1 kOhm, not the 0 V
  sources.
- Fix: no such check; the log prints the pins' mean (1.3 uV at most).

## Overload reference taken before the envelope was steady (design review D8)
- Symptom: the reference error was taken at cycle 40, three envelope time constants into the ring-up.
- Fix: the burst runs from cycle 100 to 120 of 190; the reference is the mean error over cycles 84 to 100, which
  must hold within 0.1 dB or the run fails (the ideal ladder's own envelope still beats by 0.75 dB there, so the
  error, not the envelope, is what is held steady); the inner integrators' peaks are printed. At ss_cold: 0 us,
  reference -0.490 dB steady to 0.069 dB, o1, o2, o5 and the output past 0.45 V a side during the burst; at
  ss_hot: 175.6 us (the output compresses 0.53 dB beyond the reference at the burst's peak, 0.49 V a side)
  (overload, schematic, a run before the extracted integ). recover_us counts from the input burst's end; the
  output's peak comes about 26 cycles later (the ladder's delay), which the 150 us includes.

## Settling read in the opening edge's kick
- Symptom: settle at ff_cold on the extracted integ stopped with "record ends 0.088 ns after settling": I3's wide-
  range edge step sat 0.49 mV from its final value, flat, for the last 15 ns of the phase.
- Cause: the final value was read at the early phase's falling crossing of 90% of vdd, and at ff_cold the
  complement lines and the start of that edge already kick the output by 0.5 mV (the whole 0.1% band) 0.1 ns
  before it.
- Fix: the final value is read 1 ns before that crossing. Replayed on the same records (settle, extracted):
  tt 70.8 ns (76.1 before), ss_cold 78.5 (79.3), ss_hot 79.7 (83.6), ff_cold 57.9 (no figure before).

## Supply-current deck on the unmerged extracted netlist
- Symptom: the idd deck ran for more than 45 minutes at tt (120 clock periods) in the sign-off run.
- Cause: a plain deck gets the extracted integ as extracted, every finger its own device, and ngspice's default
  tolerances.
- Fix: idd is a command bench on the whole-filter deck (merged fingers, the whole-filter solver set): 1.632 mA at
  tt in under 3 minutes (idd, extracted integ).
