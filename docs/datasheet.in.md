# bpf260: 260 kHz switched-capacitor bandpass filter, SKY130 1.8 V

Hard IP for the pilot-tone channel of a DWDM transceiver: a fully differential switched-capacitor bandpass filter
that takes the dither tone from the monitor-photodiode amplifier and hands it to the tone detector. Sixth-order
elliptic response centred at 260 kHz with a Q near 40, clocked at 4.000 MHz; a static pin doubles the passband for
fast channel acquisition. SKY130 with 1.8 V devices, one supply of 1.62 to 1.98 V, -40 to 125 C. No logic beyond
pins: the clock and a reference current come from outside.

The ladder is a leapfrog of six integrators in three identical resonators, derived from a doubly terminated LC
elliptic prototype. The finite zeros come from unswitched feed-forward capacitors, and every coupling smaller than
a fiftieth of its integrating capacitor is a capacitive T-network, so the whole capacitor array is built of one
cap_mim_m3_1 unit cell (5 x 5 um, 53 fF at typical). Blocks: a folded-cascode OTA with switched-capacitor
common-mode feedback in each integrator, bottom-plate-sampled transmission-gate switches, a non-overlapping
two-phase clock generator, a cascode bias generator with vcm = vdd/2, and the range-select switches.

How to read the figures. Each figure names the bench and the run that made it and says where it comes from:
**model** (the z-domain model of the ladder, model/ladder.py, with its parameters from block runs on the
extracted integrator at the same corner and mismatch seed: capacitances, gains, settling residuals, the gain
against swing and the OTAs' noise), **extracted** (the
drawn integrator's extracted netlist, capacitance, in all six positions; the other blocks as schematics with
junction areas and estimated wire loads), **schematic** (every block as schematic) or **ideal elements** (the
ideal-element switched ladder with the design's unit counts). Figures of the design script are the z-domain
response of the design's unit counts with ideal elements. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 125 C), ff_cold (1.98 V, -40 C). Whole-filter transistor figures are at the converged solver set: within 0.01 dB and 0.7 deg of
reltol 1e-4 with trtol 7 on 500 periods of the tone from reset at five corners (convergence study of 2026-12-25,
extracted; bpf260 design notes, "Whole-filter convergence").

## At a glance

| item | value | source |
|---|---|---|
| function | sixth-order elliptic bandpass, fully differential, narrow and wide range | |
| centre | {{figure center_khz}} | model |
| -3 dB bandwidth, narrow / wide | {{figure bw_narrow_khz}}; {{figure bw_wide_khz}} | model |
| ripple, narrow / wide | {{figure ripple_narrow_db}}; {{figure ripple_wide_db}} | model |
| rejection from 20 kHz off centre, narrow, with mismatch | {{figure rejection_db}} | model |
| upper notch | {{figure notch_khz}} | model |
| passband gain | 0 dB in both ranges with ideal elements; on transistors the narrow range's 260 kHz tone (0.2 V differential peak through 1 kOhm a side, 1 pF a side of load) comes out 0.67 to 1.00 dB under its input at the four corners: -0.82 / -0.67 / -1.00 / -0.91 dB at tt / ss_cold / ss_hot / ff_cold (tone, extracted; tone run outside CI, `make tone`, values of 2026-12-25 14:31), and lower where the OTA's gain is lower | design plan (bpf260: architecture and budgets, section 2); tone |
| clock | 4.000 MHz, duty 50% +-2%, required from power-up and during reset | interface |
| supply | 1.62 to 1.98 V; supply current at 1.8 V and 27 C: {{figure idd_ma tt}} | |
| temperature | -40 to 125 C | |
| input | differential, common mode 0.9 V +-0.1 V, up to 0.5 Vrms; 50 dB of source attenuation needed around n x 4 MHz +-260 kHz | interface; row alias_db |
| output offset, untrimmed | {{figure offset_mv}} | |
| area | 0.141 mm2 for the six drawn integrators; about 0.19 mm2 for the whole filter, estimated | drawn layout and estimate (README, The drawn integrator) |

The IP is not signed off while any row below stands open: the rows not met or not measured yet are listed under
Open rows with their reasons.

## Pins and interface

Pins of the top cell bpf260, in its port order: `vdd vss inp inn outp outn clk iref bw rst`.

| pin | kind | level and use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V single supply |
| inp, inn | analog in | differential input, common mode 0.9 V +-0.1 V (up to 0.19 V from vcm: the input sampling absorbs it), up to 0.5 Vrms differential; every bench drives each side through 1 kOhm. Sampled at 4.000 MHz: see the input band limit below |
| outp, outn | analog out | differential output of the sixth integrator (I6), common mode vcm = vdd/2; valid at the end of p1, I6's settling phase, once a clock period; load 1 pF a side (the tone detector) |
| clk | digital in | 4.000 MHz CMOS, duty 50% +-2%, 1 ns edges; required from power-up and while rst = 1 |
| iref | analog in | 10 uA into the pin; the bias cell's master, whose ratio sets every OTA's current (six copies, one an integrator) |
| bw | digital in, static | 0 narrow range, 1 wide range (couplings, terminations and the input doubled; the zero paths keep their ratio) |
| rst | digital in, static | 1 holds every integrator state at zero and, with the clock running, every common mode at vcm; 0 runs |

**Input band limit.** The input is sampled at 4.000 MHz, so a component within 20 kHz of n x 4 MHz +-260 kHz
(3.74, 4.26, 7.74, 8.26 MHz, ...) lands inside the passband and passes at the passband gain. The filter's own gain
from those four bands to 260 kHz (row alias_db, within +-1.5 dB of 0 dB: about 0 dB, the same as the in-band
tone's) is: {{figure alias_db}}. The rejection row (50 dB from 20 kHz off centre outward) is a figure of the response
below 2 MHz; around each n x 4 MHz +-260 kHz the passband comes back. **The source must attenuate the bands within
20 kHz of n x 4 MHz +-260 kHz by 50 dB or more** (an anti-alias filter ahead of the pins); wideband noise of the
source folds into the passband in the same way.

**Clock from power-up and during reset.** The common-mode feedback is switched-capacitor: with the clock held, no
refresh reaches its sense capacitors and the output common modes drift to about 1.65 V, in reset or not (startup
bench, late-clock run, tt, schematic: bpf260 design notes, "Late clock after reset"). So the clock must run from
power-up and all through reset. With the clock running:

- start-up from a supply ramp with rst low, until every output common mode is within 20 mV of its final value
  (row startup_us, at most 20 us): {{figure startup_us}};
- the same, ramped in reset and then released, timed from the release (own row startup_rst_us, at most 20 us; 0:
  settled before the release): {{figure startup_rst_us}};
- a late clock, held low until 5 us after the release, timed from its start (own row startup_late_us, at most
  20 us): {{figure startup_late_us}};
- the final output common modes against vdd/2 (own row cm_err_mv, at most 50 mV): {{figure cm_err_mv}}.

**Output timing.** The output is a sampled-data signal: read it once a period at the end of p1 (I6's settling
phase). Settling to 0.1% of a 0.5 V differential step, worst of the six integrator positions, steps about vcm
and to the swing's edges (row settle_ns, at most 100 ns of the 125 ns phase): {{figure settle_ns}}.

## Offset

Offsets are untrimmed. The output differential offset from reset, with no input, narrow range (own row
offset_mv, at most 20 mV: 2% of the 0.9 V differential swing; fixed-seed mismatch samples at tt, 440 clock periods
each, no other corner): {{figure offset_mv}}.

## Supply current

The whole filter clocked at 1.8 V and 27 C, no input, reset released at 10 us, the mean over 15 to 20 us, the
last 20 of 80 periods (row idd_ma, at most 3 mA; the specification states it at 1.8 V and 27 C only):
{{figure idd_ma tt}}. iref's 10 uA comes from its own source and is not in the figure. The plan's budget was 2.6 mA (bpf260: architecture and budgets,
section 5); each OTA with its CMFB takes 211 uA (ota_ac, tt, schematic, as the OTA cell's header states).

## Area

From the drawn integrator and an estimate of the rest (README, The drawn integrator):

| part | area | how |
|---|---|---|
| one integrator (OTA, CMFB, ten switches, Ci and Cs array with dummies, output load caps) | 90.5 x 260.2 um = 23,549 um2 | drawn (layout/integ.tcl) |
| six integrators | 0.141 mm2 | drawn, six times |
| T-network array, 392 units at 6.5 um pitch with a ring of dummies | about 0.022 mm2 | estimate |
| clock generator (68 MOSFETs, 4 resistors) | about 0.003 mm2 | estimate |
| bias cell (six copies, the vcm string and its 5.4 pF bypass) | about 0.010 mm2 | estimate |
| wiring between blocks | about 10% | estimate |
| whole filter | about 0.19 mm2 | estimate, over the plan's 0.15 mm2 target (bpf260: architecture and budgets, section 5) |

![integ layout](integ-layout.png)

The drawn integrator, drawn by `make layout-png` (layout/png.py) from build/layout/integ.gds, which `make layout`
builds from layout/integ.tcl. Its own sign-off (signoff/integ.toml: DRC, LVS, extraction) carries row
integ_gain_db, the OTA's DC gain inside the drawn cell (at least 70 dB): {{figure integ_gain_db}}.

## Dynamic range and noise

Row dr_db (stretch, at least 66 dB, model): {{figure dr_db}}. ngspice has no periodic noise analysis and its
devices are silent in transient, so the noise of this clocked circuit is an **estimate** made by the z-domain
model: kT/C of every switched path (4 kT C over Ci squared a period, both sides, both phases) and each OTA's noise
from .noise of the OTA frozen in its settling phase at its position's load, integrated over its closed-loop
bandwidth and taken as white a sample (block runs), carried to the output through the ladder and integrated
between the narrow range's -3 dB edges. At tt the output noise there is 1.61 mV rms: the OTAs 1.27 mV (12.9
nV/rtHz input-referred at 260 kHz, 100 to 120 uV rms a sample), kT/C 1.00 mV, most of it the resonators' Cs
(model bench, tt, sim of 2026-12-24 22:38; the bench prints the breakdown). The signal end is the input that gives
1% THD at the output in the model's time run with the gain-against-swing curve; at tt the output stays under 1%
THD up to the end of the measured curve (1.4 V differential, where the gain is 41 dB down), so the signal is
taken there, at 2.7 V input peak, past the interface's 0.5 Vrms and the swing's edge, where the model has no
clipping of its own: the figure is not the 1% point and bounds it neither way; the bench says so.

Estimates on paper, not runs:

- the plan expects 58 to 62 dB with kT/C and OTA noise at Ci of 2 to 4 pF a side, and 66 dB would need Ci near
  10 pF and about twice the current (bpf260: architecture and budgets, section 5, dynamic range);
- this design has Ci = 37 units and Cs = 15 units a side, 1.96 pF and 0.80 pF at typical (design script), at the
  low end of that range;
- kT/C on 0.81 pF is 143 uV rms, and OTA noise of 20 nV/rtHz over a 35 MHz closed-loop bandwidth would fold to
  238 uV rms, hence the OTA's noise budget of about 8 nV/rtHz (bpf260: design review of the plan, R11).

At the signal end, a 0.5 Vrms input at 260 kHz comes out compressed by 0.451 dB (ss_cold) and 0.068 dB (ss_hot)
against four times a quarter-amplitude run of the same stimulus, over the 20 cycles before the overload burst
(overload bench, extracted, `make overload` of 2026-12-24 15:45 to 18:47: bpf260 design notes, "Overload reference
never steady on the extracted filter"). The OTA's gain at the swing's edges falls short at ss_hot (row
swing_drop_db below).

## Response

The narrow and wide responses at the output over the four corners, with the mismatch spread of each corner's
samples shaded (model bench, 200 to 330 kHz; right: the passband; dashed: the rejection row's 50 dB from 20 kHz off
centre outward):

{{plot response}}

## The tone from reset, transistors against the model

A 260 kHz tone of 0.2 V differential peak through 1 kOhm a side from reset, narrow range, 200 cycles, one output
sample a clock period; left: the peak of each tone cycle, right: the last 20 cycles, which rows tone_agree_db and
phase_err_deg compare (tone bench, extracted, against the model's run of the same stimulus):

{{plot tone}}

## Electrical characteristics

Every row of the sign-off at every corner. value: as the bench printed it (a range over the mismatch samples where
the row draws them); "–": the row does not run at that corner; "not run": the run's values file is not there;
"not measured": the run is there and holds no figure of the row. limit and unit: the row's. source: what the bench
simulates. run: the run, its configuration and bench, and the date of its values file. state: the sign-off's own
state of the row in that run, with its worst figure; a missed row is marked **MISSED**.

{{rows}}

## Runs

{{runs}}

## Open rows

The rows not met, not measured or not run here, each with its open item in the sign-off's pending list where one
names it:

{{open}}

## Later work: an 8 MHz clock for a 520 kHz pilot

On paper only: nothing in this section has been run, and the rows of a 520 kHz product are not written.

**What scales with the clock.** The design is normalised to the clock: the resonators sit at w0 T = 0.408
(bpf260: architecture and budgets, section 2), and at 8.000 MHz a 520 kHz centre gives the same 0.408. With the
same unit counts and ratios (Ci 37 units, Cs 15, every T-network as now: design script), the z-domain response is
the same function of f / fclk, so every frequency doubles and every ratio stays:

| figure | 4 MHz, 260 kHz (design script, unit counts, ideal elements) | 8 MHz, 520 kHz (on paper) |
|---|---|---|
| centre | 259.9 kHz | 519.8 kHz |
| -3 dB bandwidth, narrow / wide | 6.45 / 12.9 kHz | 12.9 / 25.8 kHz |
| upper notch | 278.8 kHz | 557.6 kHz |
| rejection, narrow | 60.2 dB from 20 kHz off centre | 60.2 dB from 40 kHz off centre |
| ripple, narrow / wide | 0.54 / 0.53 dB | 0.54 / 0.53 dB |
| largest pole radius a clock period | 0.9987 | 0.9987 (the ring-up takes the same number of clock periods, half the time) |
| bands the source must attenuate by 50 dB | within 20 kHz of n x 4 MHz +-260 kHz | within 40 kHz of n x 8 MHz +-520 kHz |
| periods of a 200-cycle tone run | 3,077 | 3,077 |

**What does not scale.** Today's figures below are from the bpf260 sign-off run of 2026-12-24 18:53 (CI's run,
its values file), as the table above gives them.

- *Settling.* Each phase halves: 62.5 ns nominal instead of 125 ns. Today's settle_ns row allows 100 ns in the
  125 ns phase, and the shortest phase line from a 48% duty clock is 113.1 ns (ss_hot; own row width_ns at least
  110 ns; clkgen, schematic), i.e. 120 ns less about 7 ns that the clock generator takes. The clock generator's
  delays are absolute, so at 8 MHz a 48% phase is 60 ns less the same 7 ns, about 53 ns, and a settling budget of
  the same proportion is about 50 ns, less if the 7 ns stays. Today's settling is 57.7 to 79.1 ns over the four
  corners, 79.1 ns at ss_hot (settle, extracted): about 1.6 times too slow for that at the worst corner.
- *OTA bandwidth.* In linear settling 0.1% takes ln(1000), about 6.9 loop time constants, so half the time needs
  twice the loop bandwidth: the plan's 45 MHz at tt and 35 MHz at ss_hot (bpf260: architecture and budgets,
  section 5) become about 90 and 70 MHz, and the 25 V/us slew budget about 50 V/us. The folded cascode's
  folding-node pole lies near 110 MHz (on paper, for the plan's OTA: bpf260: design review of the plan, checked and
  found to hold), so at a 90 MHz crossover the 65 deg phase-margin budget (row pm_deg at least 60 deg; today 65.7
  deg worst, ff_cold; loop, extracted) would not hold by scaling currents alone: the OTA needs a new sizing, or the
  two-stage OTA that is also the remedy left for swing_drop_db at ss_hot. At the same gm/ID and capacitors, twice
  the bandwidth is twice the OTA current: 211 uA an OTA with its CMFB (ota_ac, tt, schematic, the OTA cell's
  header) becomes about 420 uA, six of them about 2.5 mA, and the whole filter about 2.9 mA from today's 1.632 mA
  (idd, tt, extracted) before the clock generator's own share doubles (0.15 mA in the plan's budget): at the 3 mA
  row. Halving every capacitor instead keeps the current and costs 3 dB of kT/C noise.
- *Switch resistance.* The budget is 2 Ron Cs within a fiftieth of the phase: 2.5 ns today, 1.5 kOhm at 0.8 pF
  (bpf260: design review of the plan, R8; own row ron_max_ohm, at most 1500 Ohm). At 8 MHz it is 1.25 ns, about
  0.78 kOhm at Cs = 0.80 pF. Today's switches reach 1,247 Ohm at ss_cold (tgate_ron, schematic), so they would
  need about 1.6 times the width, with that much more charge injection and clock-line load.
- *kT/C.* Unchanged: the capacitors stay, so each sample's kT/C noise is the same; it spreads over a Nyquist band
  twice as wide while the passband doubles, so the noise in the passband, and the dynamic-range estimate above,
  stay the same.
- *Clock generator.* Its non-overlap and early-before-late delays are absolute: non-overlap 2.72 ns (ff_cold) to
  4.04 ns (ss_hot) against own rows gap_ns (at least 2 ns) and gap_max_ns (at most 5 ns), early before late 1.69
  ns least (ff_cold; own row order_ns, at least 1 ns) (clkgen, schematic). The 2 to 5 ns window stays in
  nanoseconds, so the 7 ns that the clock generator takes from a 48% phase grows from about 6% of 120 ns to about
  12% of 60 ns; the clock and switch drivers' supply current doubles with the frequency.
- *Interface.* clk 8.000 MHz with the same 50% +-2% duty (+-2.5 ns) and 1 ns edges; the output valid once a
  125 ns period at the end of p1.
