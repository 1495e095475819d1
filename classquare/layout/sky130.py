GRID = 0.005

# magic layer names
NWELL = "nwell"
PTAP = "mvpsubdiff"
PTAP_CONTACT = "mvpsubdiffcont"
NTAP = "mvnsubdiff"
NTAP_CONTACT = "mvnsubdiffcont"
LI = "locali"
MCON = "viali"
METAL = {1: "metal1", 2: "metal2", 3: "metal3", 4: "metal4"}
VIA = {1: "via1", 2: "via2", 3: "via3"}

# Vias at their least size as Magic draws them, cut and enclosure together. The metal below and
# above reaches past a via by the first figure on every side and by the second along one axis.
VIA_SIZE = {1: 0.26, 2: 0.28, 3: 0.32}
VIA_BELOW = {1: (0.0, 0.03), 2: (0.0, 0.045), 3: (0.0, 0.03)}
VIA_ABOVE = {1: (0.0, 0.03), 2: (0.025, 0.0), 3: (0.005, 0.0)}

METAL_SPACE = {1: 0.14, 2: 0.14, 3: 0.3, 4: 0.3}
LARGE_METAL3_SPACE = 0.4

# contacts
CONTACT = 0.17
TAP_ENCLOSES_CONTACT = 0.12
LI_ENCLOSES_CONTACT = 0.08

# thick-oxide devices, wells and taps
HV_NDIFF_TO_PTAP = 0.37
HV_DIFF_TO_TAP = 0.27
NWELL_ENCLOSES_HV = 0.33
HV_NDIFF_TO_NWELL = 0.34
PTAP_TO_NWELL = 0.13

# Magic's thick-oxide marker (HVI) round a thick-oxide diffusion outside n-well
HVI_GROW = 0.185
HVI_LEAST = 0.84
HVI_SPACE = 0.7

# deep n-well and the ring that sky130::mvdeep_nwell_draw puts round it
DNWELL_WIDTH = 3.0
DNWELL_SPACE = 6.3
DNWELL_TO_NWELL = 4.5
RING_OUTSIDE = 0.55            # n-well ring beyond the deep n-well
RING_INSIDE = 1.03             # and inside it
RING_TAP = 0.03                # ring tap centre beyond the deep n-well edge
RING_TAP_END = 0.3             # ring tap contacts short of each corner

# unrelated metal3 near a MIM capacitor
CAPM_TO_METAL3 = 1.34

# geometry of the kit's device generators (sky130::mos_device, sky130::cap_device)
GATE_TO_STRIP = 0.145          # gate edge to diffusion contact centre
DIFF_EXTENSION = 0.29          # diffusion beyond the gate
GATE_TO_POLY_CONTACT = 0.275   # diffusion edge to poly contact centre
PFET_GATE_TO_POLY_CONTACT = 0.32
NFET_CENTRE_SHIFT = 0.155       # diffusion centre from the cell's origin, away from the gate contact
PFET_CENTRE_SHIFT = 0.18
POLY_HEAD = 0.44               # poly beyond the diffusion on a contacted end
POLY_END = 0.13                # poly beyond the diffusion on a bare end
POLY_SURROUND = 0.08
PMOS_WELL_REACH = 0.62         # the generator's own n-well beyond the diffusion on the contacted end
GATE_M1_OVERHANG = 0.06        # metal1 beyond the gate mcon along the gate
CAP_PLATE_MARGIN = 0.2         # metal3 bottom plate beyond capm
CAP_TOP_INSET = 0.195          # metal4 top plate inside capm
CAP_CONTACT_REACH = 1.66       # bottom plate contact beyond capm on the right


def snap(value):
    return round(round(value / GRID) * GRID, 3)
