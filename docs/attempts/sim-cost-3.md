# sim-cost, attempt 3: a larger largest time step

Budget: the whole filter at 0.25 s of ngspice a clock period on one core (design review R10).

- Change: the whole-filter decks' largest time step at T/10 and at T/5 instead of T/25 (T = 250 ns).
- Result: 11 to 15 % fewer time points but no less time: 113 to 116 s each for a 140-period probe at tt with the
  extracted integrator, the three runs side by side. The time points sit at the clock edges, where the step is
  set by the edges, not by the largest step. A looser loop-bench tolerance (reltol 1e-3 against 1e-4), tried in
  the same hunt, halved that bench's time but moved a frozen summing node by 2.5 mV, and was dropped.
- Verdict: not kept (design notes: "CI over its time, and a row's attempts not read"). What is left: fewer time
  points at the edges (fewer internal clock-generator edges, slower edges where the settling allows), and fewer
  devices on the clock lines; each needs the clkgen and settle rows run again. The 200-cycle tone at four corners
  (four runs of 3,117 periods) does not fit CI's time on this machine with the rest of the sign-off, so it runs
  outside CI (design/tone.toml).
