# Parameter sets of the primitive test cells

# Plain data only: the layout builder and the schematic writer both read this module, and it must import
# neither of them. Ports are listed in .subckt order, each with the terminal role that carries it.
# Lengths are in um. A guard ring cell holds one kit device (content) in its ring. A via strap cell holds two
# straps (left and right) joined through an rppd between their bottom metals, in a substrate ring. A MIM array
# cell holds cap_cmim units of unit by unit um, with units giving the count of each capacitor.

CELLS = {
    "diffpair_cc_a": {
        "primitive": "diffpair_cc",
        "parameters": {"device": "sg13_lv_nmos", "w": 1.0, "l": 0.5, "fingers": 4, "dummies": 1, "sources": "shared"},
        "ports": {"inp": "ga", "inn": "gb", "outp": "db", "outn": "da", "tail": "s", "vss": "bulk"},
    },
    "diffpair_cc_b": {
        "primitive": "diffpair_cc",
        "parameters": {"device": "sg13_lv_nmos", "w": 2.0, "l": 1.0, "fingers": 4, "dummies": 1, "sources": "separate",
                       "resistor": (0.5, 4.0)},
        "ports": {"inp": "ga", "inn": "gb", "outp": "db", "outn": "da", "sp": "sa", "sn": "sb", "vss": "bulk"},
    },
    "diffpair_cc_c": {
        "primitive": "diffpair_cc",
        "parameters": {"device": "sg13_lv_pmos", "w": 1.5, "l": 0.3, "fingers": 8, "dummies": 2, "sources": "shared"},
        "ports": {"inp": "ga", "inn": "gb", "outp": "db", "outn": "da", "tail": "s", "vdd": "bulk"},
    },
    "mirror_ratio_a": {
        "primitive": "mirror_ratio",
        "parameters": {"device": "sg13_lv_nmos", "w": 1.0, "l": 1.0, "reference": 2, "outputs": [2, 2, 1], "dummies": 1,
                       "diode": True, "source_to_bulk": True},
        "ports": {"ref": "ref", "out1": "out1", "out2": "out2", "out3": "out3", "vss": "bulk"},
    },
    "mirror_ratio_b": {
        "primitive": "mirror_ratio",
        "parameters": {"device": "sg13_lv_pmos", "w": 2.0, "l": 0.5, "reference": 1, "outputs": [2], "dummies": 1,
                       "diode": True, "source_to_bulk": True},
        "ports": {"ref": "ref", "out1": "out1", "vdd": "bulk"},
    },
    "mirror_ratio_c": {
        "primitive": "mirror_ratio",
        "parameters": {"device": "sg13_lv_nmos", "w": 0.5, "l": 2.0, "reference": 1, "outputs": [1, 4], "dummies": 2,
                       "diode": False, "source_to_bulk": False},
        "ports": {"g": "g", "ref": "ref", "out1": "out1", "out2": "out2", "src": "s", "vss": "bulk"},
    },
    "guard_ring_a": {
        "primitive": "guard_ring",
        "parameters": {"kind": "substrate", "inner": (0.0, 0.0, 3.0, 3.0)},
        "content": {"device": "sg13_lv_nmos", "w": 1.0, "l": 0.5},
        "ports": {"d": "d", "g": "g", "s": "s", "vss": "bulk"},
    },
    "guard_ring_b": {
        "primitive": "guard_ring",
        "parameters": {"kind": "nwell", "inner": (0.0, 0.0, 4.0, 4.5)},
        "content": {"device": "sg13_lv_pmos", "w": 2.0, "l": 0.5},
        "ports": {"d": "d", "g": "g", "s": "s", "vdd": "bulk"},
    },
    "guard_ring_c": {
        "primitive": "guard_ring",
        "parameters": {"kind": "substrate", "inner": (0.0, 0.0, 3.0, 7.0)},
        "content": {"device": "rppd", "w": 0.5, "l": 4.0},
        "ports": {"a": "a", "b": "b", "vss": "bulk"},
    },
    "via_strap_a": {
        "primitive": "via_strap",
        "parameters": {"bottom": "m1", "top": "m2", "box": (0.0, 0.0, 1.0, 1.0)},
        "resistor": {"w": 0.5, "l": 2.0},
        "ports": {"a": "left.top", "b": "right.top", "vss": "bulk"},
    },
    "via_strap_b": {
        "primitive": "via_strap",
        "parameters": {"bottom": "m1", "top": "m4", "box": (0.0, 0.0, 2.0, 2.0)},
        "resistor": {"w": 0.5, "l": 2.0},
        "ports": {"a": "left.top", "b": "right.top", "vss": "bulk"},
    },
    "via_strap_c": {
        "primitive": "via_strap",
        "parameters": {"bottom": "m2", "top": "m5", "box": (0.0, 0.0, 0.6, 3.0)},
        "resistor": {"w": 1.0, "l": 3.0},
        "ports": {"a": "left.top", "b": "right.top", "vss": "bulk"},
    },
    "mim_array_cc_a": {
        "primitive": "mim_array_cc",
        "parameters": {"unit": 2.0, "units": [4]},
        "ports": {"a": "a", "b": "b", "vss": "dummy"},
    },
    "mim_array_cc_b": {
        "primitive": "mim_array_cc",
        "parameters": {"unit": 3.5, "units": [12]},
        "ports": {"a": "a", "b": "b", "vss": "dummy"},
    },
    "mim_array_cc_c": {
        "primitive": "mim_array_cc",
        "parameters": {"unit": 5.0, "units": [8, 8]},
        "ports": {"xp": "a1", "xn": "b1", "wp": "a2", "wn": "b2", "vss": "dummy"},
    },
}
