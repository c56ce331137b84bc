# swing_drop_db, attempt 1: wider cascodes, both rails

Row: swing_drop_db (OTA differential DC gain at outputs vcm +-0.45 V a side against the gain at vcm, at most
6 dB, every corner; design review D2). Bench: ota_ac (schematic OTA with its SC-integrator network).

- Change: the PMOS cascodes m5/m6 made three times as wide (W 360 um, nf 72), the NMOS cascodes m7/m8 twice as
  wide, the bias replicas scaled to the same current densities.
- Result: 7.06 dB at ss_hot (from 9.6 dB), gain at vcm 71.8 dB; but the hold-phase margin fell to 61.4 deg at tt
  and 60.7 deg at ff_cold in ota_ac, about 5 deg less in loop: under the 65 deg budget of the architecture.
- Verdict: the row is still missed at ss_hot, and the margin budget is lost; not kept.
