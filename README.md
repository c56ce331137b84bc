# bpf260

Hard IP: a fully differential switched-capacitor bandpass filter for the pilot-tone channel of a DWDM
transceiver. Sixth-order elliptic response centred at 260 kHz with a Q near 40, clocked at 4.000 MHz, in SKY130
with 1.8 V devices (supply 1.62 to 1.98 V, -40 to 125 C). It takes the dither tone from the monitor-photodiode
amplifier and hands it to the tone detector; a static pin doubles the passband for fast acquisition.

The ladder is a leapfrog of six integrators in three identical resonators, derived from a doubly terminated LC
elliptic prototype; the finite zeros come from unswitched feed-forward capacitors, and every coupling smaller
than a fiftieth of its integrating capacitor is a capacitive T-network, so the whole array is built of one
cap_mim_m3_1 unit cell (5 x 5 um).

```
                 bw ─► BWSEL ─► couplings, terminations, input (x2); zero paths unchanged
inp,inn ─► Cin ─► I1 ══ I2 ◄─T─► I3 ══ I4 ◄─T─► I5 ══ I6 ─► outp,outn
 (1 kΩ)          └─ R1 ─┘        └─ R2 ─┘        └─ R3 ─┘
                  term ◄──── zero feed-forward (T) ────► term
clk  ─► CLKGEN ─► p1 p1e p2 p2e and complements ─► every switch, every CMFB
iref ─► BIAS   ─► vbn vbp vbcm (six copies), vcn vcp, vcm = vdd/2 ─► OTAs, CMFBs, switches
rst  ─► shorts each Ci, ties T-network centres to vcm, precharges CMFB caps to vcm and vbcm
```

## Results

Every figure in the table is from one run of `.ci/run` on a clean clone of this commit's code on 2026-12-24 (the
CI run; 8 cores), through `signoff run signoff/bpf260.toml`, unless its cell names another run. "Extracted" means
the drawn integrator's extracted netlist (capacitance, layout/integ.tcl) in all six positions with the other
blocks (clock generator, bias, bw switches, T-network array) as schematics with junction areas and estimated
wire loads; "schematic" means every block as schematic; "ideal" the ideal-element ladder. No figure is from the
z-domain model: it is not built yet. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
125 C), ff_cold (1.98 V, -40 C). Every whole-filter figure carries the solver's error (up to 0.9 dB and 30 deg on
a tone: see Simulation cost).

<!--TABLE-->

Planted faults, run by the faults check of the CI run: bias_master_ratio (the master bias diode with one finger in
four) against idd_ma, bias_copy (position 6's bias copy at half current) against settle_ns, and in
signoff/integ.toml layout_cut_net (one via of the drawn integrator left out) against LVS.

## The drawn integrator

![integ layout](docs/integ-layout.png)

`make layout` runs layout/integ.tcl (Magic, the kit's device generators, every size in a parameter block) into
build/layout/integ.gds; `make layout-png` draws docs/integ-layout.png from it. One integ cell: the folded-cascode
OTA (common-centroid input pair, interdigitated folding sources and sinks, cross-coupled cascode quads), the CMFB,
the ten switches, one common-centroid array of Ci and Cs for both sides (8 x 13 units with a ring of shorted
dummies) and the two 29 x 29 um output load capacitors over the folding sources; a guard ring on every device;
all 30 ports labelled on metal. `signoff run signoff/integ.toml` (kind analog, tt, ss_hot, ff_cold) ends
SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS match, integ_gain_db (the
OTA's DC gain inside the cell, extracted) 77.94 / 74.71 / 79.47 dB at tt / ss_hot / ff_cold, and the fault
layout_cut_net caught by LVS (CI run). Mirror pairs of nets (outp/outn, sp/sn, fp/fn, lp/ln, rp/rn) are within
10% or 2 fF of each other to ground and to their neighbours (build/extracted/integ.spice, tt); wiring 2,535 fF.

Area: the integrator 90.5 x 260.2 um = 23,549 um2 (integ.area_um2); six of them 0.141 mm2. The whole filter,
estimated: six integrators 0.141 mm2; the T-network array, 392 units at the drawn array's 6.5 um pitch with a ring
of dummies, about 0.022 mm2; the clock generator (68 MOSFETs, 4 resistors) about 0.003 mm2; the bias cell (six
copies, the vcm string and its 5.4 pF bypass) about 0.010 mm2; wiring between them about 10%: about 0.19 mm2,
over the architecture's 0.15 mm2 target (signoff/pending, area-budget).

## Interface

| pin | level |
|---|---|
| vdd, vss | 1.62 to 1.98 V single supply |
| inp, inn | differential input, common mode 0.9 V +-0.1 V, up to 0.5 Vrms differential, each side through 1 kOhm |
| outp, outn | differential output, common mode vcm, valid at the end of I6's settling phase; 1 pF per side |
| clk | 4.000 MHz CMOS, duty 50% +-2%, 1 ns edges; required from power-up and during reset (the CMFB is switched-capacitor: with the clock held, the common modes drift to about 1.65 V; a late clock recovers them within startup_late_us) |
| iref | 10 uA into the pin |
| bw | static: 0 narrow, 1 wide |
| rst | static: 1 holds every state at zero and every common mode at vcm, with the clock running; 0 runs |

**Input band limit.** The input is sampled at 4.000 MHz, so a component within 20 kHz of n x 4 MHz +-260 kHz
(3.74, 4.26, 7.74, 8.26 MHz, ...) lands inside the passband and passes at the passband gain: +0.115 dB at each
of those four, the same as at 260 kHz (alias, ideal-element ladder, narrow range; own row alias_db). The
rejection row (50 dB from 20 kHz off centre outward) is a figure of the response below 2 MHz; around each
n x 4 MHz +-260 kHz the passband comes back. The source must attenuate those bands by 50 dB or more (an
anti-alias filter ahead of the pins); wideband amplifier noise folds in the same way.

## Use

Two commands do all the set-up on a fresh machine, from the project's root:

    make          # the main job: design script, then every bench at the typical corner, with each bench's table
    make test     # the tests: pytest, then `signoff run` on each configuration in signoff/, then signoff/pending

Needed on the machine: ngspice (45), the SKY130 kit under $PDK_ROOT, python3 with venv, make, and **signoff**,
the project's sign-off tool (`signoff help`). `.ci/run` checks for them, makes the Python environment (.venv:
numpy, scipy, matplotlib, pytest) and runs `make test`. The last line of `signoff run` is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason;
this design is not signed off yet.

`make` runs the benches side by side, one a core, and prints its wall time (not timed yet on this design). Other
targets: `make design` (the design script alone), `make gmid` (the gm/ID tables, ngspice sweeps at tt), `make
layout` and `make layout-png` (the drawn integrator and its picture), `make crossings` (each block's shortest
bench at three crossings outside the four corners, design/crossings.toml; not in CI), `make psrr` (the stretch
row psrr_db, design/psrr.toml; not in CI). Magic is needed for the layout.

## Layout of the project

- `design/`: the design script (`ladder.py`: prototype, leapfrog coefficients, phase plan, pre-warping, scaling,
  unit counts, T-networks; writes `cells/tnet.spice` and `design/units.json`) and the gm/ID tables (`gmid.py`,
  `gmid/*.csv`) that every cell cites for its sizes.
- `cells/`: one block a file, hand-written SPICE with the reason for each size beside the device: ota, cmfb,
  tgate, clkgen, bias, bwsel, integ, tnet (generated), bpf260 (top).
- `layout/`: `integ.tcl`, the drawn integrator's Magic script, and `png.py`, its picture.
- `benches/`: plain ngspice decks and Python command benches; `ideal_ladder.py` is the ideal-element switched
  ladder the transistor runs are held to.
- `model/`: the measurement functions (`measure.py`); the z-domain model comes later. `benches/run.py` merges the
  extracted netlist's parallel fingers (exact at nominal; tests/test_merge.py).
- `signoff/`: `bpf260.limits.toml` (the specification's rows, locked), `bpf260.toml` (cells, the drawn integ,
  benches, the project's own rows, the planted faults), `integ.toml` (the drawn integrator's own sign-off) and
  `pending` (what is not met or not built yet). `design/crossings.toml` and `design/psrr.toml` add corners and a
  bench to it outside CI.
- `tests/`: pytest tests; `tests/faults/`: planted faults (patches applied to a copy).
- `docs/`: `review.md` (the review table), `design-notes.md` (each design failure: symptom, cause, fix).

## Simulation cost

Not met: the architecture budgets the whole filter at 0.25 s of ngspice a clock period on one core (design review
R10). With the clock generator's NMOS at L 0.18 (the cold-convergence fix: design notes) and the whole-filter
solver set (reltol 1e-3, trtol 25, abstol 0.1 nA, vntol 10 uV), an 800-period tone run from reset took 0.65 s a
period at tt and 0.68 s at ff_cold (schematic, the machine full; ff_cold took 7.7 s a period before the fix, over
the first 64 periods). In CI's sign-off run the extracted integ's 200-cycle tone runs (3,117 periods) take about
<!--TONE--> (the CI run). ngspice's default trtol costs 1.7 times as much, reltol 1e-4 5.5 times, and KLU was
slower still (design notes).

Those tolerances cost accuracy: the same 800-period tone moves by up to 0.9 dB and 30 deg between the set above
and reltol 1e-4 (design notes, whole-filter figures carry the solver's error), so every whole-filter figure in
the table is read with that error; a tighter set would take a 200-cycle tone run to about 3 hours a corner. Both
stay open in signoff/pending (sim-cost, sim-accuracy).

CI: <!--CI-->. The whole-filter runs in it (tone at four corners, tone_ideal's two ranges, overload at two corners,
offset's five samples, startup's three runs at four corners, idd) come to about 33,000 clock periods: on 2 cores
they would take several hours, over CI's limit. psrr (6,000 periods) is left out of CI for that reason and for its
accuracy (design/psrr.toml).
