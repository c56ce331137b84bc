# swing_drop_db, attempt 2: cascodes twice as wide

Row: swing_drop_db (at most 6 dB, every corner; design review D2). Bench: ota_ac, schematic.

- Change: PMOS and NMOS cascodes twice as wide (m5/m6 W 240 um, m7/m8 W 160 um), replicas scaled.
- Result: 7.61 dB at ss_hot; 2.87 / 4.64 / 2.72 dB at tt / ss_cold / ff_cold; the hold-phase margin pm_deg fell
  to 60.5 deg at tt against 66.4 deg before (ota_ac and loop, schematic).
- Verdict: the row is still missed at ss_hot, at the cost of the 65 deg margin budget; not kept.
