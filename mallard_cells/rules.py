"""SKY130 layout rules used by the primitives, in nanometres, with the rule each one meets."""

CONTACT = 170              # licon.1, mcon.1
DIFF_BEYOND_CONTACT = 60   # licon.5c
CONTACT_TO_GATE = 60       # licon.11, as the kit generator draws it
POLY_SPACE = 210           # poly.2
GATE_ENDCAP = 130          # poly.8
POLY_AROUND_CONTACT = 50   # licon.8
POLY_AROUND_CONTACT_END = 80   # licon.8a
LI_AROUND_CONTACT_END = 80     # li.5
LI_SPACE = 170             # li.3
M1_AROUND_MCON = 30        # met1.4
M1_AROUND_MCON_END = 60    # met1.5
M1_SPACE = 140             # met1.2
M1_AREA = 83_000           # met1.6, in nm2
VIA1 = 260                 # via.1a with via.4a on both sides, as Magic draws via1
METAL_AROUND_VIA1 = 30     # via.5a, met2.5
BAR = 230                  # width of a metal 1 strap: mcon with met1.4 on both sides
MV_TAP_AROUND_CONTACT = 60  # licon.5a on a 5 V tap
NWELL_AROUND_NTAP = 180    # nwell.5 (nsd)
NWELL_AROUND_MV_NTAP = 330  # nwell.5 with hvi (mvnsd)
