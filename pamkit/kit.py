import os
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
GRID = 5
DBU = 0.001

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / KIT).is_dir():
        raise KitError(f"{path} holds no {KIT}")
    return path


def kit_path(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"no kit {kit} under {pdk_root()}")
    return path


def model_library():
    return kit_path() / "libs.tech" / "combined" / "sky130.lib.spice"


# gds layer and datatype of every layer drawn
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "dnwell": (64, 18),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvi": (75, 20),
    "lvid": (81, 60),
    "boundary": (235, 4),
}

# text labels and pin shapes of the routing layers
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}


@dataclass(frozen=True)
class Rule:
    nm: int
    name: str


# values in nm, each under its name in the kit's periphery rules
RULES = {
    "diff_width": Rule(150, "difftap.1"),
    "fet_width": Rule(420, "difftap.2"),
    "diff_space": Rule(270, "difftap.3"),
    "nwell_pdiff_enclosure": Rule(180, "difftap.8"),
    "nwell_ndiff_space": Rule(340, "difftap.9"),
    "nwell_ntap_enclosure": Rule(180, "difftap.10"),
    "nwell_ptap_space": Rule(130, "difftap.11"),
    "mv_diff_width": Rule(290, "hvdifftap.14"),
    "mv_diff_space": Rule(300, "hvdifftap.15a"),
    "nwell_width": Rule(840, "nwell.1"),
    "nwell_space": Rule(1270, "nwell.2a"),
    "implant_width": Rule(380, "n/psd.1"),
    "implant_space": Rule(380, "n/psd.2"),
    "implant_diff_enclosure": Rule(125, "n/psd.5a"),
    "poly_width": Rule(150, "poly.1a"),
    "poly_space": Rule(210, "poly.2"),
    "poly_diff_space": Rule(75, "poly.4"),
    "diff_past_gate": Rule(250, "poly.7"),
    "poly_past_diff": Rule(130, "poly.8"),
    "licon_size": Rule(170, "licon.1"),
    "licon_space": Rule(170, "licon.2"),
    "diff_licon_enclosure": Rule(40, "licon.5a"),
    "diff_licon_enclosure_side": Rule(60, "licon.5c"),
    "tap_licon_enclosure": Rule(120, "licon.7"),
    "poly_licon_enclosure": Rule(50, "licon.8"),
    "poly_licon_enclosure_side": Rule(80, "licon.8a"),
    "licon_gate_space": Rule(55, "licon.11"),
    "npc_diff_licon_space": Rule(90, "licon.13"),
    "poly_licon_diff_space": Rule(190, "licon.14"),
    "npc_poly_licon_enclosure": Rule(100, "licon.15"),
    "npc_width": Rule(270, "npc.1"),
    "npc_space": Rule(270, "npc.2"),
    "npc_gate_space": Rule(90, "npc.4"),
    "li_width": Rule(170, "li.1.-"),
    "li_space": Rule(170, "li.3.-"),
    "li_licon_enclosure_side": Rule(80, "li.5.-"),
    "li_area": Rule(56100, "li.6.-"),
    "mcon_size": Rule(170, "ct.1"),
    "mcon_space": Rule(190, "ct.2"),
    "met1_width": Rule(140, "m1.1"),
    "met1_space": Rule(140, "m1.2"),
    "met1_mcon_enclosure": Rule(30, "m1.4"),
    "met1_mcon_enclosure_side": Rule(60, "m1.5"),
    "met1_area": Rule(83000, "m1.6"),
    "via_size": Rule(150, "via.1a"),
    "via_space": Rule(170, "via.2"),
    "met1_via_enclosure": Rule(55, "via.4a"),
    "met1_via_enclosure_side": Rule(85, "via.5a"),
    "met2_width": Rule(140, "m2.1"),
    "met2_space": Rule(140, "m2.2"),
    "met2_via_enclosure": Rule(55, "m2.4"),
    "met2_via_enclosure_side": Rule(85, "m2.5"),
    "met2_area": Rule(67600, "m2.6"),
    "via2_size": Rule(200, "via2.1a"),
    "via2_space": Rule(200, "via2.2"),
    "met2_via2_enclosure": Rule(40, "via2.4"),
    "met2_via2_enclosure_side": Rule(85, "via2.5"),
    "met3_width": Rule(300, "m3.1"),
    "met3_space": Rule(300, "m3.2"),
    "met3_via2_enclosure": Rule(65, "m3.4"),
    "vt_width": Rule(380, "lvtn.1a"),
    "vt_space": Rule(380, "lvtn.2"),
    "lvtn_gate_enclosure": Rule(180, "lvtn.4b"),
    "nwell_lvtn_enclosure": Rule(380, "lvtn.10"),
    "pfet_lvt_length": Rule(350, "poly.1b"),
    "thick_gate_length": Rule(500, "hvpoly.13"),
    "latchup_tap_distance": Rule(15000, "LU.2"),
    "hvi_width": Rule(600, "hvi.1"),
    "hvi_space": Rule(700, "hvi.2a"),
    "hvi_diff_enclosure": Rule(180, "hvdifftap.22"),
    "via3_size": Rule(200, "via3.1"),
    "via3_space": Rule(200, "via3.2"),
    "met3_via3_enclosure": Rule(60, "via3.4"),
    "met4_via3_enclosure": Rule(65, "m4.3"),
    "met4_width": Rule(300, "m4.1"),
    "met4_space": Rule(300, "m4.2"),
    "capm_width": Rule(1000, "capm.1"),
    "capm_space": Rule(840, "capm.2a"),
    "capm_plate_space": Rule(1200, "capm.2b"),
    "met3_capm_enclosure": Rule(140, "capm.3"),
    "capm_via3_enclosure": Rule(140, "capm.4"),
    "capm_via3_space": Rule(140, "capm.5"),
    "capm_met3_space": Rule(500, "capm.11"),
    "dnwell_width": Rule(3000, "dnwell.2"),
    "dnwell_space": Rule(6300, "dnwell.3"),
    "nwell_dnwell_enclosure": Rule(400, "nwell.5"),
    "dnwell_nwell_enclosure": Rule(1030, "nwell.6"),
    "dnwell_nwell_space": Rule(4500, "nwell.7"),
    "met3_via3_enclosure_adjacent": Rule(90, "via3.5"),
    "met4_wide_space": Rule(400, "m4.5ab"),
    "via4_size": Rule(800, "via4.1a"),
    "via4_space": Rule(800, "via4.2"),
    "met4_via4_enclosure": Rule(190, "via4.4"),
    "met5_via4_enclosure": Rule(310, "m5.3"),
    "met5_width": Rule(1600, "m5.1"),
    "met5_space": Rule(1600, "m5.2"),
    # Magic's full rules ask 1.34 um where the KLayout deck asks 0.5 um
    "capm_unrelated_met3_space": Rule(1340, "capm.11"),
}


def rule(name):
    return RULES[name].nm


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    implant: str
    markers: tuple
    thick: bool
    min_length: int
    finger_width: int
    lengths: tuple


DEVICES = {
    "nfet_01v8_lvt": Device(
        name="sky130_fd_pr__nfet_01v8_lvt",
        polarity="n",
        implant="nsdm",
        markers=("lvtn",),
        thick=False,
        min_length=350,
        finger_width=2000,
        lengths=(0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4),
    ),
    "pfet_01v8_lvt": Device(
        name="sky130_fd_pr__pfet_01v8_lvt",
        polarity="p",
        implant="psdm",
        markers=("lvtn",),
        thick=False,
        min_length=350,
        finger_width=2000,
        lengths=(0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4),
    ),
    "nfet_03v3_nvt": Device(
        name="sky130_fd_pr__nfet_03v3_nvt",
        polarity="n",
        implant="nsdm",
        markers=("lvtn", "hvi", "lvid"),
        thick=True,
        min_length=500,
        finger_width=2000,
        lengths=(0.5, 0.6, 0.7, 0.8, 0.9),
    ),
}


def device(key):
    short = key.removeprefix("sky130_fd_pr__")
    if short not in DEVICES:
        raise KitError(f"no device {key} in the kit table")
    return DEVICES[short]


def to_nm(um):
    nm = round(um * 1000)
    if abs(nm - um * 1000) > 1e-6 or nm % GRID:
        raise KitError(f"{um} um is not on the {GRID} nm grid")
    return nm


# source/drain strip between two gates: one licon with licon.11 and a 5 nm margin each side
SD_LENGTH = rule("licon_size") + 2 * (rule("licon_gate_space") + 5)


def inner_finger_diffusion(width):
    """Drain or source area (nm^2) and perimeter (nm) of a finger with shared diffusion on both sides.

    The perimeter counts the gate edge, as Magic's extraction does.
    """
    return width * SD_LENGTH // 2, SD_LENGTH + width
