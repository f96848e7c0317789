class RuleError(ValueError):
    pass


# POLY
POLY_WIDTH = 150  # poly.1a
POLY_SPACE = 210  # poly.2
POLY_TO_DIFF = 75  # poly.4
DIFF_BEYOND_GATE = 250  # poly.7
POLY_ENDCAP = 130  # poly.8
GATE_LENGTH = 150

# DIFFUSION AND TAP
DIFF_WIDTH = 150  # difftap.1
DIFF_SPACE = 270  # difftap.3
NWELL_ENCLOSE_PDIFF = 180  # difftap.8
NDIFF_TO_NWELL = 340  # difftap.9
NWELL_ENCLOSE_NTAP = 180  # difftap.10
PTAP_TO_NWELL = 130  # difftap.11
NFET_MIN_WIDTH = 420  # narrower scnfet extracts as special_nfet_01v8
PFET_MIN_WIDTH = 420  # the models' narrowest pfet_01v8 bin

# CONTACTS
LICON_SIZE = 170  # licon.1
LICON_SPACE = 170  # licon.2
DIFF_ENCLOSE_LICON = 40  # licon.5a
DIFF_ENCLOSE_LICON_END = 60  # licon.5c
TAP_ENCLOSE_LICON = 120  # licon.7
POLY_ENCLOSE_LICON = 50  # licon.8
POLY_ENCLOSE_LICON_END = 80  # licon.8a
LICON_TO_GATE = 50  # licon.11, standard-cell value
POLY_LICON_TO_DIFF = 190  # licon.14
POLY_LICON_TO_PDIFF = 235  # licon.9 with the psdm enclosure
NPC_ENCLOSE_LICON = 100  # licon.15

# LOCAL INTERCONNECT
LI_WIDTH = 170  # li.1
LI_SPACE = 170  # li.3
LI_ENCLOSE_LICON_END = 80  # li.5
LI_MIN_AREA = 56100  # li.6, nm2
MCON_SIZE = 170  # ct.1
MCON_SPACE = 190  # ct.2

# MET1
MET1_WIDTH = 140  # m1.1
MET1_SPACE = 140  # m1.2
MET1_ENCLOSE_MCON = 30  # m1.4
MET1_ENCLOSE_MCON_END = 60  # m1.5
MET1_MIN_AREA = 83000  # m1.6, nm2

# WELL AND IMPLANT
NWELL_WIDTH = 840  # nwell.1
NWELL_SPACE = 1270  # nwell.2a
IMPLANT_ENCLOSE_DIFF = 125  # nsd.5a, psd.5a
IMPLANT_WIDTH = 380  # nsd.2, psd.2
IMPLANT_SPACE = 380  # nsd.1, psd.1


def check_nfet(width):
    if width < NFET_MIN_WIDTH:
        raise RuleError(f"nfet width {width} nm is under {NFET_MIN_WIDTH} nm")


def check_pfet(width):
    if width < PFET_MIN_WIDTH:
        raise RuleError(f"pfet width {width} nm is under {PFET_MIN_WIDTH} nm")


def check_fold(wn, wp, budget):
    check_nfet(wn)
    check_pfet(wp)
    if wn + wp > budget:
        raise RuleError(f"Wn + Wp = {wn + wp} nm exceeds the fold budget of {budget} nm")


def check_diffusion_edge(distance):
    """Distance from diffusion to the row edge, which faces a mirrored row."""
    least = POLY_SPACE // 2 + POLY_ENDCAP
    if distance < least:
        raise RuleError(f"diffusion {distance} nm from the row edge, under {least} nm")
