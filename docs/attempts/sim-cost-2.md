# sim-cost, attempt 2: the clock generator's minimum-length NMOS at cold

Budget: the whole filter at 0.25 s of ngspice a clock period on one core (design review R10).

- Change: every NMOS of the clock generator at L 0.18 um instead of 0.15 um, after a hunt that found Newton losing
  the edges of those devices at -40 C in the fast process (16.8 iterations a time point against 5 at tt).
- Also tried on the same probe: KLU in place of the default sparse solver: 2.33 s a period at tt against 1.26 s
  without it (13 iterations a point); with ngspice's default trtol it failed the operating point at ff_cold.
- Result: ff_cold 7.75 s a period down to 1.10 s (64-period probe of the whole filter, schematic, 8 cores shared);
  tt unchanged within the probe's spread. With the integrator drawn and extracted: 0.59 s a period at tt on an
  idle core (64-period probe), 0.8 to 1.1 s with the machine full (140-period probes), and 1.9 s in CI's own run
  (tone_ideal's two 1,579-period runs took 50 minutes each beside the other benches, .ci/run on a clean clone of
  2026-12-24 10:55).
- Verdict: ff_cold brought in line with tt; the budget is still missed by 2.4 times on an idle core (design notes:
  "ff_cold: the whole filter converges slowly").
