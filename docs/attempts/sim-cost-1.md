# sim-cost, attempt 1: fewer devices and the whole-filter solver set

Budget: the whole filter at 0.25 s of ngspice a clock period on one core (design review R10; the architecture's
simulation budget). Not a row of the specification: it decides whether the 200-cycle tone runs fit CI.

- Change: the CMFB's double-sampled refresh (38 MOSFETs each) replaced by one refresh set (12), and the clock
  generator's inverter delay lines (172 MOSFETs) by resistor-capacitor delays and three-stage drivers (68): 766
  MOSFETs down to 506; and every whole-filter deck given the set reltol 1e-3, trtol 25,
  abstol 0.1 nA, vntol 10 uV, chosen against the ideal-element ladder over 400 periods.
- Also tried on the same probe and dropped: Gear integration (twice the time points), KLU and device bypass (no
  gain).
- Result: 3.07 s a period (first whole filter, tt, schematic, speed probe of 120 periods) down to 0.65 s (tt,
  schematic, the machine full).
- Verdict: 2.6 times over the budget; kept, since it is the largest cut found (design notes: "Whole-filter
  simulation far slower than its budget", "Clock generator too costly to simulate", "CMFB too costly to
  simulate").
