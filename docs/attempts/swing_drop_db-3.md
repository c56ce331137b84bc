# swing_drop_db, attempt 3: the cascode bias alone

Row: swing_drop_db (at most 6 dB, every corner; design review D2). Bench: ota_ac, schematic, ss_hot.

- Change: the circuit as built; the cascode bias voltages vcp and vcn forced from the bench over +-0.2 V about
  their generated values, to find the best any bias generator could give.
- Result: best 8.9 dB with the gain at vcm 70 dB or more; lower drops come only with 50 to 55 dB of gain at vcm,
  under the 70 dB row.
- Analysis: at 1.62 V and 125 C each output stack has 0.36 V for two devices at +-0.45 V swing; the high output's
  PMOS cascode falls to gm/gds 27. No bias fixes this; an output stage with one device a rail (a two-stage OTA) is
  the remedy left.
- Verdict: out of reach for this OTA; the row stays pending with its best figure, 7.06 dB (attempt 1).
