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

The IP holds no logic: the clock generator's gates and the switches are its only digital parts, designed and
simulated as transistors. So it has no logic bench and no OpenROAD flow; its sign-off is the specification's rows
on transistor benches and on the z-domain model of the ladder (`model/ladder.py`), whose parameters come from
block simulations at each corner.

## Results

Each figure names its run and says extracted (the drawn integrator's extracted netlist, capacitance, in all six
positions, with the clock generator, bias, bw switches and T-network array as schematics with junction areas
and estimated wire loads), schematic (every block as schematic), ideal (the ideal-element ladder) or model (the
z-domain model, `model/ladder.py`, with its parameters from block runs on the extracted integ at the same corner
and seed: benches/blocks.py; every path's coefficient and each integrator's loss a period from a clocked run of
the filter with the ladder cut open, benches/transfer.py). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 125 C), ff_cold (1.98 V, -40 C). Whole-filter figures of the CI runs of 70259eb and 522b4ba, of the tone and psrr runs of
2026-12-25 and of the overload run of 2026-12-25 22:10 to 2026-12-26 01:53 are at the converged solver set (within
0.01 dB and 0.7 deg of reltol 1e-4 with trtol 7 on the tone at five corners: see Simulation cost).

Runs named in the table: **CI run of 67c325b**: `.ci/run` on a clean clone of commit 67c325b (2026-12-26 00:22 to 02:16, 8 cores, with the overload runs beside it for its first 91 minutes, so its wall time is no measure of CI's): `signoff run signoff/bpf260.toml` ended SIGNOFF FAIL on one item, rejection_db's sample 10 at ff_cold, whose clocked run found no operating point (design notes, a mismatch sample's clocked run; fixed in the next commit and that corner's model bench run again); every other row came out as the pending list has it (spec 26 of 31 with that one, faults 3 of 3 caught), and its model, block and tone_ideal figures are those of the table (function_tt_db 0.7522 dB). **CI run of 522b4ba**: `.ci/run` on a clean clone of commit 522b4ba (2026-12-25 14:34 to 16:00, 8 cores, nothing else on the machine): `signoff run signoff/bpf260.toml` ended SIGNOFF OPEN (spec 27 of 31, every failure on the pending list; faults 3 of 3 caught) and signoff/integ.toml SIGNOFF PASS; every figure it shares with the CI run of 70259eb came out the same (idd_ma 1.6331 mA from the 80-period bench). **CI run of 70259eb**: `.ci/run` on a clean clone of commit 70259eb (2026-12-25 08:33
to 10:35, 8 cores, with two tone runs beside it: see Simulation cost), the first at the converged solver set:
`signoff run signoff/bpf260.toml` ended SIGNOFF OPEN (spec 27 of 31, every failure on the pending list; faults 3
of 3 caught) and signoff/integ.toml SIGNOFF PASS; its block and model figures came out the same as the CI run of
040df4e's. Its successor 72b5d82 only lowers the CPU priority of the shorter benches' runs, which changes no
figure. **CI run of 040df4e**: `.ci/run` on a clean clone of commit 040df4e (2026-12-24 23:56
to 2026-12-25 01:27, 8 cores): `signoff run signoff/bpf260.toml` ended SIGNOFF OPEN (spec 27 of 31, every failure on
the pending list; faults 3 of 3 caught) and signoff/integ.toml SIGNOFF PASS; its transistor figures came out the
same as the CI run of 421bc88's, whose circuit they share. **CI run**: `.ci/run` on a clean clone of commit 421bc88 (2026-12-24 17:50 to 19:05, 8 cores, with the overload run at ss_cold beside it for its first hour), whose circuit and benches are this commit's: `signoff run signoff/bpf260.toml` ended SIGNOFF OPEN with every row that failed on the pending list and both faults caught, and its figures are quoted from its table; every figure it shares with the CI run of 09:23 came out the same but settle's, whose bench changed (design notes, a planted fault lost to the settle bench's steadiness check). **Replay**: the settle records of a sign-off run of the same circuit (02:53) measured again
by this commit's settle bench (the 1 ns end guard). **sim**: `signoff sim signoff/bpf260.toml BENCH --corner C`
on this commit. **Model sims with clocked coefficients**: `signoff sim signoff/bpf260.toml model --corner C
--samples 0` at each corner (2026-12-25 18:26 to 18:42) and with `--samples 2` at tt (18:47), on the tree that
became the commit which brought benches/transfer.py. **Block run**: the ota_ac and overload runs of the OTA and bench work (schematic, this OTA).

| row | limit | tt | ss_cold | ss_hot | ff_cold | bench, source, run | state |
|---|---|---|---|---|---|---|---|
| function_tt_db: transistors against the ideal ladder, worst of narrow 260, wide 260, wide 255 kHz (100 cycles from reset) | at most 1.5 dB | 0.752 | | | | tone_ideal, extracted, CI run of 70259eb (narrow 260 kHz -0.752 dB and -22.7 deg, wide 260 kHz -0.398 dB, wide 255 kHz -0.170 dB; the first set gave 0.779) | met |
| sel_narrow_db (own): narrow, 260 over 255 kHz | at least 8 dB | 10.28 | | | | tone_ideal, extracted, same run (the ideal ladder gives 13.8 dB at cycle 100) | met |
| tone: 260 kHz from reset, 200 cycles, last 20: transistors, the model on the same stimulus, err_db (tone_agree_db, at most 1.5 dB) and phase_err_deg (own, at most 20 deg) | | -0.82 dB, -127.7 deg; model 194.2 mV, -77.4 deg; 0.564 dB, 50.3 deg | -0.67 dB, -144.8 deg; model 195.4 mV, -81.0 deg; 0.474 dB, 63.8 deg | -1.00 dB, -139.1 deg; model 190.2 mV, -83.2 deg; 0.568 dB, 55.9 deg | -0.91 dB, -133.8 deg; model 194.1 mV, -72.3 deg; 0.647 dB, 61.6 deg | tone, extracted, `make tone` of 2026-12-25 12:10 to 14:33, outside CI, at the converged solver set (the first set's run of 2026-12-24 gave +2.18 dB at ff_cold, that set's error); on the schematic at tt: -0.93 dB, -59.1 deg, model -106.5 deg, 0.754 dB, 47.4 deg (`signoff sim design/tone.toml tone --corner tt --schematic`, 12:20 to 13:55), both with the AC coefficients. The model with clocked coefficients (model bench, sims of 2026-12-25 18:26 to 18:42, the same stimulus) gives 189.33 / 185.57 / 180.38 / 190.40 mV and -120.97 / -144.10 / -137.74 / -125.22 deg, 0.34 / 0.02 / 0.10 / 0.48 dB and 6.7 / 0.7 / 1.4 / 8.6 deg from these transistor runs; on the schematic at tt -50.85 deg, 8.3 deg from its transistors. The tone bench has not been run again with it. | tone_agree_db met at all four corners outside CI; phase_err_deg missed in the bench's own runs, which predate the clocked model (pending) |
| ring_pole_radius / ring_pole_err (own): the transistors' poles from a 13-cycle burst's free ring, against the model's on the same stimulus | under 1 / at most 1e-4 | 0.998555 / 3.15e-4 (1.86e-3 with the AC coefficients) | | | | ringdown, extracted, `signoff sim design/ringdown.toml ringdown --corner tt` (transistor record of 2026-12-25 18:30 to 19:18; the model half run again with the clocked-coefficient model), outside CI; the other corners not run (`make ringdown`) | radius met; err missed at tt (pending ringdown) |
| settle_ns, worst of six positions, steps about vcm and to the swing's edges | at most 100 ns | 70.7 | 78.4 | 79.1 | 57.7 | settle, extracted, CI run of 70259eb, narrow range (both ranges in the replay of the earlier bench: within 0.4 ns) | met |
| ota_gain_db, worst position | at least 70 dB | 76.56 | 77.28 | 71.04 | 79.14 | ota_gain, extracted, CI run of 70259eb (both ranges; the narrow range alone gave 76.564 at tt, sim) | met |
| pm_deg, worst position, phase and range | at least 60 deg | 66.36 | 67.52 | 68.26 | 65.66 | loop, extracted, CI run of 70259eb | met (65 deg budget met) |
| cm_pm_deg, worst position, phase and range | at least 45 deg | 91.57 | 92.70 | 92.81 | 91.52 | loop, extracted, CI run of 70259eb | met |
| idd_ma, clocked | at most 3 mA (tt) | 1.633 | | | | idd, extracted, CI run of 522b4ba (1.6331, 80 periods; the 120-period bench of the CI run of 70259eb gave 1.6332) | met |
| startup_us, ramp with rst low | at most 20 us | 11.23 | 13.42 | 11.91 | 10.93 | startup, extracted, CI run of 70259eb | met |
| startup_rst_us (own), ramp in reset, then release | at most 20 us | 0 | 0 | 0 | 0 | startup, extracted, CI run of 70259eb | met (settled before the release) |
| startup_late_us (own), clock held low until 5 us after the release | at most 20 us | 3.32 | 4.85 | 4.35 | 2.06 | startup, extracted, CI run of 70259eb | met |
| cm_err_mv (own), final output CM against vdd/2, three runs | at most 50 mV | 9.95 | 4.36 | 5.53 | 17.28 | startup, extracted, CI run of 70259eb (runs now end 25 us after their last event; they ended 40 to 50 us after it before) | met |
| offset_mv (own), 5 mismatch samples, untrimmed | at most 20 mV | 3.94 worst (0.10 to 3.94) | | | | offset (440 periods), extracted, CI run of 70259eb | met |
| recover_us (own), after a 2x burst at cycles 250 to 270 | at most 150 us | | 0 | 0 | | overload, extracted, `signoff sim design/overload.toml overload --corner ss_cold,ss_hot` of 2026-12-25 22:10 to 2026-12-26 01:53 at the converged solver set, outside CI (`make overload`); reference steady within 0.009 / 0.020 dB, largest move after the burst 0.113 / 0.208 dB, largest inner peak 1.014 / 0.963 V differential (o5); 2.41 and 1.96 to 2.30 s of ngspice a period beside other runs. Under the first solver set (15:45 to 18:47 of 2026-12-24) it was also 0 / 0 us | met outside CI (pending: not in CI's run) |
| swing_drop_db (own), gain at vcm +-0.45 V against vcm | at most 6 dB | 3.43 | 5.72 | 9.60 | 2.85 | ota_ac, schematic, block run | missed at ss_hot after three recorded attempts (pending) |
| gap_ns / gap_max_ns (own), non-overlap | 2 to 5 ns | 3.26 | 3.18 | 4.04 | 2.72 | clkgen, schematic, CI run | met |
| order_ns (own), early before late | at least 1 ns | 2.03 | 1.96 | 2.53 | 1.69 | clkgen, schematic, CI run | met |
| width_ns (own), shortest phase | at least 110 ns | 114.4 | 114.4 | 113.1 | 115.3 | clkgen, schematic, CI run | met |
| ron_max_ohm (own), switch over vcm +-0.45 V | at most 1500 Ohm | 379 | 1247 | 613 | 227 | tgate_ron, schematic, CI run | met |
| model_ideal_db: design's z-domain response against the ideal ladder | at most 0.1 dB | 0.0077 | | | | model_ideal, ideal elements, CI run | met |
| alias_db (own): gain from n x 4 MHz +-260 kHz | within +-1.5 dB | +0.115 | | | | alias, ideal elements, CI run | met (the interface asks the source for 50 dB there) |
| integ_gain_db (signoff/integ.toml): OTA gain inside the drawn cell | at least 70 dB | 77.94 | | 74.71 | 79.47 | integ_gain, extracted, `signoff run signoff/integ.toml` of 02:21 on this layout | met; SIGNOFF PASS |
| psrr_db (stretch), 3 mismatch samples | at least 30 dB | 18.37 worst (18.37 / 23.26 / 23.75) | | | | psrr, extracted, `make psrr` (`signoff sim design/psrr.toml psrr --corner tt --samples 3`, 2026-12-25 12:10 to 13:41), outside CI, at the converged solver set (the first set's run of 2026-12-24 gave 23.48 / 21.03 / 4.78: sample 3's 4.78 was that set's error) | missed (stretch; pending) |
| center_khz, narrow | 257.4 to 262.6 kHz | 259.56 | 258.99 | 259.14 | 259.45 | model with clocked coefficients, sims of 2026-12-25 18:26 to 18:42; the CI run of 67c325b gave the same (the AC coefficients of the CI run of 040df4e gave 260.53 / 260.45 / 260.40 / 260.65) | met (design's unit counts: 259.90; design notes, the model's coefficients from the clocked cell) |
| bw_narrow_khz / bw_wide_khz | at least 5 / 10 kHz | 6.33 / 12.37 | 6.33 / 12.40 | 6.29 / 12.36 | 6.33 / 12.30 | model with clocked coefficients, same sims and CI run of 67c325b | met |
| ripple_narrow_db / ripple_wide_db | at most 1.5 dB | 0.57 / 0.57 | 0.50 / 0.52 | 0.51 / 0.53 | 0.52 / 0.54 | model with clocked coefficients, same sims and CI run of 67c325b | met |
| rejection_db, narrow, 20 kHz off centre outward | at least 50 dB | 59.61 to 59.78 | 59.69 to 59.82 | 59.41 to 59.55 | 59.71 to 59.82 | model with clocked coefficients, CI run of 67c325b, 10 mismatch samples a corner (ff_cold's sample 10, which found no operating point in that run, from `signoff sim signoff/bpf260.toml model --corner ff_cold` after the fix, 2026-12-26 02:27: 59.820 dB; design notes, a mismatch sample's clocked run) (nominal 59.72 / 59.79 / 59.48 / 59.81; with the AC coefficients the CI run of 040df4e gave 59.68 to 60.10) | met |
| notch_khz, upper zero | 277.406 to 280.194 kHz | 278.35 | 277.76 | 277.91 | 278.22 | model with clocked coefficients, same sims (AC coefficients, CI run of 040df4e: 279.35 / 279.27 / 279.22 / 279.47) | met, 0.35 kHz over the floor at ss_cold and 0.94 kHz at tt |
| max_pole_radius (own) | under 1 | 0.99858 | 0.99859 | 0.99851 | 0.99859 | model with clocked coefficients, same sims and CI run of 67c325b | met |
| dr_db (stretch), 1% THD input to the narrow passband's noise | at least 66 dB | 55.36 | 56.24 | 53.29 | 56.07 | model with clocked coefficients, same sims; noise 1.57 mV rms at tt (OTAs 1.23, kT/C 0.98); at tt taken at the gain curve's end, under 1% THD there and past the input range: no bound of the 1% point | missed (stretch; pending dr-stretch) |

Planted faults: model_unit_slip (one unit too many on zx13's ground leg in the array's netlist) against
notch_khz, in CI: the model, which takes every path's coefficient from an ngspice run of the netlist, puts the
notch at 284.28 kHz at tt with the clocked coefficients (model bench on a copy with the patch applied, sim of
2026-12-25 18:51; 285.24 to 285.38 kHz at the four corners with the AC ones, CI run of 040df4e); bias_master_ratio (the master bias diode with one finger in four) against idd_ma, in CI;
layout_cut_net (one via of the drawn integrator left out) against LVS in signoff/integ.toml, in CI; bias_copy
(position 6's bias copy at half current) against settle_ns, in CI: with the fault I6 settles in 115.92 / 117.65 /
115.58 / 108.87 ns at tt / ss_cold / ss_hot / ff_cold against 100 ns, the other five positions within 0.3 ns of
their fault-free figures (settle, extracted, CI run). All three are caught in the CI run.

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
layout_cut_net caught by LVS (`signoff run signoff/integ.toml`, 02:21, this layout). Mirror pairs of nets (outp/outn, sp/sn, fp/fn, lp/ln, rp/rn) are within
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

`make` runs the benches side by side, one a core, and prints its wall time: 12 benches at tt on 8 cores in 3,000 s
(50 minutes, tone_ideal the last; `make` on a clean clone of 421bc88, 2026-12-24 19:20, the machine otherwise
idle, under the first solver set; not timed at the converged set, which makes tone_ideal's runs about 3 times as
long). Other
targets: `make design` (the design script alone), `make gmid` (the gm/ID tables, ngspice sweeps at tt), `make
layout` and `make layout-png` (the drawn integrator and its picture), `make crossings` (each block's shortest
bench at three crossings outside the four corners, design/crossings.toml; not in CI), `make tone` (the tone runs
at the four corners, design/tone.toml; not in CI), `make ringdown` (the transistors' poles against the model's at
the four corners, design/ringdown.toml; not in CI), `make convergence` (the whole-filter solver study,
design/convergence.toml; not in CI), `make overload` (the overload runs at ss_cold and ss_hot, design/overload.toml; not in
CI), `make psrr` (the stretch
row psrr_db, design/psrr.toml; not in CI), `make datasheet` (docs/datasheet.md and its plots from a sign-off
run's values files: `make datasheet BUILD=<a clone's build folder>`). Magic is needed for the layout.

## Layout of the project

- `design/`: the design script (`ladder.py`: prototype, leapfrog coefficients, phase plan, pre-warping, scaling,
  unit counts, T-networks; writes `cells/tnet.spice` and `design/units.json`) and the gm/ID tables (`gmid.py`,
  `gmid/*.csv`) that every cell cites for its sizes.
- `cells/`: one block a file, hand-written SPICE with the reason for each size beside the device: ota, cmfb,
  tgate, clkgen, bias, bwsel, integ, tnet (generated), bpf260 (top).
- `layout/`: `integ.tcl`, the drawn integrator's Magic script, and `png.py`, its picture.
- `benches/`: plain ngspice decks and Python command benches; `ideal_ladder.py` is the ideal-element switched
  ladder the transistor runs are held to.
- `model/`: the z-domain ladder (`ladder.py`: the charge balance of each phase, with finite gain, settling
  residual, capacitances, T-network parasitics, compression, kT/C and OTA noise, each a term that is ideal when
  not given; the design script and every bench use it) and the measurement functions (`measure.py`).
  `benches/blocks.py` runs the block simulations that feed it, among them `benches/transfer.py`, the clocked run
  of the filter with the ladder cut open that gives every path's coefficient; `benches/zdomain.py` is the model
  bench.
  `benches/run.py` merges the extracted netlist's parallel fingers (exact at nominal; tests/test_merge.py).
- `signoff/`: `bpf260.limits.toml` (the specification's rows, locked), `bpf260.toml` (cells, the drawn integ,
  benches, the project's own rows, the planted faults), `integ.toml` (the drawn integrator's own sign-off) and
  `pending` (what is not met or not built yet). `design/crossings.toml`, `design/tone.toml`, `design/overload.toml`, `design/psrr.toml`,
  `design/convergence.toml` and `design/ringdown.toml` add corners or a bench to it outside CI; `design/fastcold.toml`
  adds three fast and cold crossings (ff 1.98 V 27 C with low res and cap, ff 1.98 V -40 C with typical res and cap,
  tt 1.8 V -40 C) to the ring-down and tone configurations (not run yet).
- `tests/`: pytest tests; `tests/faults/`: planted faults (patches applied to a copy).
- `docs/`: `datasheet.md` (generated by `make datasheet` from `datasheet.in.md` and the runs' values files),
  `review.md` (the review table), `design-notes.md` (each design failure: symptom, cause, fix).

## Simulation cost

Not met: the architecture budgets the whole filter at 0.25 s of ngspice a clock period on one core (design review
R10). Every whole-filter deck takes the solver set that the convergence study chose (design notes, whole-filter
convergence: `make convergence`, 500 periods of the 260 kHz tone from reset at the four corners and at ff 1.98 V
27 C under eight sets): reltol 1e-3, trtol 2.5, abstol 0.1 nA, vntol 10 uV, the cheapest set within 0.1 dB and
2 deg of reltol 1e-4 with trtol 7 at all five (it lies within 0.01 dB and 0.7 deg). The filter with the
extracted integrator then takes about 200 time points and 1,000 to 1,200 Newton iterations a period, 2.29 s a
period at tt and 2.38 s at ff_cold with 6 to 13 runs on the 8 cores (study runs of 2026-12-25 06:52 to 08:25;
ngspice's own analysis time, which rises with the machine's load). Some 170 of the 200 points lie in the 10 ns
after each clock edge, where the clock generator's edges at the switch gates are followed. The first set
(trtol 25) took 0.59 s a period at tt on an idle core and 360 iterations a period, but crossed those edges in
single 0.5 to 0.8 ns steps and was 0.78 dB and 20 deg off at ff 27 C and 1.05 dB off at ff_cold; trtol 4 and
reltol 3e-4 were still 2 to 7 deg off at the fast corners. The budget's recorded attempts are
docs/attempts/sim-cost-1.md to -4.md; it stays open in signoff/pending (sim-cost). The fourth (docs/attempts/sim-cost-4.md, 2026-12-25 22:28 to 2026-12-26 00:25, runs outside the project at ff 1.98 V 27 C, extracted integ) squared up the clock generator's delay nodes: trtol 7 was still 6.6 / 10.0 deg off and the set in use 20% dearer, so it was not kept; the runs point at the skew between each pair of complementary clock lines, which the solver misplaces under trtol 7 and on which the converged response itself depends (about 10 deg at ff 27 C for tens of ps: design notes, the clock generator with squared-up delays).

CI: the sign-off runs up to eight jobs side by side (a command bench runs its own decks side by side too) in the
order of the specification's rows, so tone_ideal, the longest job (two whole-filter runs of 1,579 periods), starts
some 11 minutes in, after the model bench's 44 runs and the block benches. CI keeps tone_ideal, startup (three
runs at four corners, now 140 to 200 periods each, 25 us past their last event), offset (five samples of 440
periods), idd (80 periods), the block benches at four corners, the model bench (11 runs a corner, each with its
own block runs and its clocked run of 29 periods a range; a mismatch sample's run, which only rejection_db reads,
makes the narrow range alone) and the faults' reruns (idd at tt; settle and the model at four corners). Left out for time,
each in signoff/pending with what it showed: the tone bench (`make tone`, 3,117 periods a corner), the ring-down
bench (`make ringdown`, 1,000 periods a corner), overload
(`make overload`, 2 x 5,271 periods a corner) and psrr (`make psrr`).

CI at the converged set: `.ci/run` on a clean clone of 522b4ba (2026-12-25 14:34 to 16:00, 8 cores, nothing
else on the machine) printed a wall time of 84 minutes for `make test` and 501 CPU-minutes (user plus system of
every child), exit 0; the whole of `.ci/run` took 85 minutes. Its spec part took 4,547 s and its faults 509 s;
tone_ideal ran from 14:44 to 15:50 (66 minutes, 3,935 and 3,966 s of ngspice for its two 1,579-period runs: 2.5 s
a period), the other benches were done by 15:40, and the faults ran after it. The run before it (CI run of
70259eb, the first at the converged set) took 121 minutes and 568 CPU-minutes with two tone runs beside it and
with the shorter benches at normal priority, which left tone_ideal 95 minutes; since then the shorter benches'
ngspice runs take nice 10 (benches/run.py, YIELD: startup, offset, idd, settle, ota_gain, loop), which changes no
figure, and the idd run is 80 periods. The first set's CI (run of 040df4e) took 89 minutes and 528 CPU-minutes.
On 2 cores the 501 CPU-minutes alone would take about 4.2 hours, past CI's limit (signoff/pending, sim-cost).
