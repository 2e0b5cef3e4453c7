# ------------------------------------------------------------------------------
# drosh/kit.py      Process kit lookup, GDS layers and rule values
# ------------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path


class KitError(Exception):
    pass


# ------------------------------------------------------------------------------
# GDS layers
# ------------------------------------------------------------------------------

LAYERS = {
    "dnwell":   (64, 18),
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "polyres":  (66, 13),
    "licon":    (66, 44),
    "li":       (67, 20),
    "li_label": (67, 5),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via":      (68, 44),
    "met2":     (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm":     (89, 44),
    "hvi":      (75, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "urpm":     (79, 20),
    "hvntm":    (125, 20),
    "boundary": (235, 4),
}


# ------------------------------------------------------------------------------
# Rule values in um
# ------------------------------------------------------------------------------

# Each value is the kit's own, keyed by the rule name that Magic's sky130A.tech
# prints with it; tests/test_rules.py reads the deck and compares every entry.
RULES = {
    "grid":                 (0.005, "x.1b"),
    "dnwell_width":         (3.0,   "dnwell.2"),
    "dnwell_space":         (6.3,   "dnwell.3"),
    "dnwell_nwell_space":   (4.5,   "nwell.7"),
    "nwell_width":          (0.84,  "nwell.1"),
    "nwell_space":          (1.27,  "nwell.2a"),
    "nwell_over_dnwell_out": (0.4,  "nwell.5a"),
    "nwell_over_dnwell_in": (1.03,  "nwell.5a"),
    "mvdiff_width":         (0.29,  "diff/tap.14"),
    "mvdiff_space":         (0.30,  "diff/tap.15a"),
    "mvndiff_ptap_space":   (0.37,  "diff/tap.15b"),
    "nwell_mvdiff_ptap_space": (0.76, "diff/tap.20 + diff/tap.17,19"),
    "ndiff_nwell_space":    (0.34,  "diff/tap.9"),
    "ptap_nwell_space":     (0.13,  "diff/tap.11"),
    "psdm_space":           (0.38,  "psdm.1"),
    "nwell_over_mvntap":    (0.33,  "diff/tap.19"),
    "nwell_over_mvpdiff":   (0.33,  "diff/tap.17"),
    "poly_width":           (0.15,  "poly.1a"),
    "poly_space":           (0.21,  "poly.2"),
    "poly_diff_space":      (0.075, "poly.4"),
    "diff_over_gate":       (0.25,  "poly.7"),
    "poly_over_gate":       (0.13,  "poly.8"),
    "licon":                (0.17,  "licon.1"),
    "licon_space":          (0.17,  "licon.2"),
    "pcon_diff_space":      (0.19,  "licon.14"),
    "pcon_pdiff_space":     (0.235, "licon.9 + psdm.5a"),
    "dcon_gate_space":      (0.055, "licon.11"),
    "diff_over_dcon":       (0.04,  "licon.5a"),
    "diff_over_dcon_dir":   (0.06,  "licon.5c"),
    "tap_over_tcon_dir":    (0.12,  "licon.7"),
    "poly_over_pcon":       (0.05,  "licon.8"),
    "poly_over_pcon_dir":   (0.08,  "licon.8a"),
    "li_width":             (0.17,  "li.1"),
    "li_space":             (0.17,  "li.3"),
    "li_over_con_dir":      (0.08,  "li.5"),
    "mcon":                 (0.17,  "mcon.1"),
    "mcon_space":           (0.19,  "mcon.2"),
    "m1_width":             (0.14,  "met1.1"),
    "m1_space":             (0.14,  "met1.2"),
    "m1_over_mcon":         (0.03,  "met1.4"),
    "m1_over_mcon_dir":     (0.06,  "met1.5"),
    "via":                  (0.15,  "via.1a_a"),
    "via_space":            (0.17,  "via.2"),
    "m1_over_via":          (0.055, "via.4a"),
    "m1_over_via_dir":      (0.085, "via.5a"),
    "m2_width":             (0.14,  "met2.1"),
    "m2_space":             (0.14,  "met2.2"),
    "m2_over_via":          (0.055, "m2.4"),
    "m2_over_via_dir":      (0.085, "m2.5"),
    "via2":                 (0.2,   "via2.1a_a"),
    "via2_space":           (0.2,   "via2.2"),
    "m2_over_via2":         (0.04,  "via2.4"),
    "m2_over_via2_dir":     (0.085, "via2.5"),
    "m3_width":             (0.3,   "met3.1"),
    "m3_space":             (0.3,   "met3.2"),
    "m3_over_via2":         (0.065, "m3.4"),
    "m4_space":             (0.3,   "met4.2"),
    "hvi_width":            (0.6,   "hvi.1"),
    "hvi_space":            (0.7,   "hvi.2a"),
    "hvntm_width":          (0.7,   "hvntm.1"),
    "m3_width":             (0.3,   "met3.1"),
    "m3_space":             (0.3,   "met3.2"),
    "m3_wide_space":        (0.4,   "met3.3d"),
    "m3_area":              (0.24,  "m3.6"),
    "via3":                 (0.2,   "via3.1_a"),
    "via3_space":           (0.2,   "via3.2"),
    "m3_over_via3_dir":     (0.09,  "via3.5"),
    "m4_over_via3":         (0.065, "m4.3"),
    "m4_width":             (0.3,   "met4.1"),
    "m4_wide_space":        (0.4,   "met4.5b"),
    "capm_width":           (1.0,   "capm.1"),
    "capm_space":           (0.84,  "capm.2a"),
    "m3_over_capm":         (0.14,  "capm.3"),
    "capm_over_via3":       (0.14,  "capm.4"),
    "capm_via3_space":      (0.14,  "capm.5"),
    "capm_m3_space":        (1.34,  "capm.11"),
    "psdm_width":           (0.38,  "psdm.2"),
    "npc_width":            (0.27,  "npc.1"),
    "urpm_width":           (1.27,  "urpm.1a"),
    "urpm_space":           (0.84,  "urpm.2"),
    "xpoly_width":          (0.35,  "P+ poly.1a"),
    "xpoly_diff_space":     (0.48,  "poly.9"),
    "xpc_width":            (0.35,  "licon.1b + 2 * li.5"),
    "xpc_length":           (2.16,  "licon.1c + li.5"),
}

# Values that no deck prints as one number. The implant and marker margins are
# those the kit's Magic device generator draws, npc's is Magic's own grow around
# poly contacts, and the gate limits are the smallest bin of the kit's models.
# Round a precision poly resistor, psdm, npc and urpm are Magic's own grows of
# 0.11, 0.095 and 0.2 um (rpm.4, rpm.5 and rpm.3), and its strips stand 0.48 um
# apart as the kit's generator draws res_xhigh_po (res_spacing), not poly.2's 0.21.
DERIVED = {
    "implant_over_diff":    0.125,
    "hvntm_over_ndiff":     0.185,
    "hvi_over_tap":         0.185,
    "npc_over_pcon":        0.1,
    "gate_length_min":      0.5,
    "gate_width_min":       0.42,
    "psdm_over_xpoly":      0.11,
    "npc_over_xpoly":       0.095,
    "urpm_over_xpoly":      0.2,
    "xpoly_space":          0.48,
}

SUPPORTED = ("sky130A",)

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
}

MIM = "sky130_fd_pr__cap_mim_m3_1"

# P+ poly resistor of 2 kOhm/sq and 0.35 um width, which Magic extracts from
# poly under the poly.res marker (66/13), urpm and npc
XPOLY = "sky130_fd_pr__res_xhigh_po_0p35"

SPICE_NAME = re.compile(r"^[ \t]*\.(?:subckt|model)[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)


@lru_cache(maxsize=None)
def _spice_names(folder):
    names = set()
    for path in sorted(Path(folder).rglob("*.spice")):
        names.update(name.lower() for name in SPICE_NAME.findall(path.read_text(errors="replace")))
    return frozenset(names)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @classmethod
    def find(cls, name="sky130A", pdk_root=None):
        if name not in SUPPORTED:
            raise KitError(f"kit '{name}' is not supported; drosh draws for {', '.join(SUPPORTED)}")
        root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / name
        if not root.is_dir():
            raise KitError(f"kit '{name}' not found under {root.parent}")
        return cls(name, root)

    def rule(self, key):
        if key in RULES:
            return RULES[key][0]
        return DERIVED[key]

    def layer(self, key):
        return LAYERS[key]

    @property
    def magic_tech(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.tech"

    @property
    def models(self):
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def spice_names(self):
        """Every model and subcircuit name of the kit's SPICE library, in lower case."""
        names = _spice_names(self.models.parent)
        if not names:
            raise KitError(f"kit '{self.name}' holds no SPICE models under {self.models.parent}")
        return names
