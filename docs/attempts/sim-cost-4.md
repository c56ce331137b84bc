# sim-cost, attempt 4: the clock generator's delay nodes squared up

Budget: the whole filter at 0.25 s of ngspice a clock period on one core (design review R10).

- Change tried: each RC delay node of the clock generator read by a Schmitt trigger (6 MOSFETs) and an inverter
  instead of a NAND input, so that every node a gate reads after it moves in 0.17 ns or less (10-90%), and trtol 7
  (about 550 Newton iterations a period) could replace trtol 2.5 (about 1,200). Resistors 34 um (gap) and 19 um
  (order); 100 MOSFETs against 68.
- Also tried on the same bench: an inverter pair in place of the trigger; the trigger without its inverter (NOR
  logic, the complements' order reversed); the inverter pair with the complements matched by an always-on
  transmission gate in the first line of each pair.
- Result (convergence bench's decks, ff 1.98 V 27 C, 500 periods, extracted integ, runs outside the project of
  2026-12-25 22:28 to 2026-12-26 00:25, each set against that cell's
  own reltol 1e-4 trtol 7 reference; cycles 10-20 / 20-29): trtol 7 off by 6.6 / 10.0 deg with the trigger and
  5.9 / 9.9 deg with the inverter pair (the cell in use: 5.4 / 8.7 deg, node 0 at mid-supply), at 947 and 849
  iterations a period; 2.5 / 4.0 deg with the complements reversed, 1.5 / 2.4 deg with them matched (687 a
  period). The set in use, trtol 2.5, still converged with the trigger (0.2 / 0.4 deg) at 1,428 iterations a
  period against 1,192, 20% dearer. The trigger cell met the clkgen rows at the four corners and the three
  crossings (design notes).
- Verdict: not kept; cells/clkgen.spice is the cell it started from. The delay nodes are not what trtol 7 misses:
  the skew within each pair of complementary lines is, and the filter's converged response depends on it (two of
  the variants moved the reference itself by 10 to 22 deg). Next: a generator whose complementary lines switch
  together (design notes, the clock generator with squared-up delays). The budget is still missed.
