# Connections of the block schematics

# biquad: gmx and gmf integrate, gmQ cancels part of the loss at W, gmb0 and gmb1 feed the input in.
# A crossed output pair gives the - sign of gmf and gmb1.
BIQUAD_PORTS = {"up": "in", "un": "in", "xp": "inout", "xn": "inout", "wp": "inout", "wn": "inout",
                **{f"trim{bit}": "in" for bit in range(4)}, **{f"qtrim{bit}": "in" for bit in range(3)},
                "ibdac": "out", "vdd": "inout", "vss": "inout"}
TRIM = {f"trim{bit}": f"trim{bit}" for bit in range(4)}
Q_TRIM = {f"qtrim{bit}": f"qtrim{bit}" for bit in range(3)}
SUPPLY = {"vdd": "vdd", "vss": "vss"}

BIQUAD = {
    "xbias": ("bias", {"ib1": "ibx", "ib2": "ibf", "ib3": "ib0", "ib4": "ib1", "ib5": "ibq", "ib6": "ibdac",
                       "vcm": "vcm", **SUPPLY}),
    "xgmx": ("gm_trim", {"inp": "xp", "inn": "xn", "outp": "wp", "outn": "wn", "vcm": "vcm", "ibias": "ibx",
                         **TRIM, **SUPPLY}),
    "xgmf": ("gm_trim", {"inp": "wp", "inn": "wn", "outp": "xn", "outn": "xp", "vcm": "vcm", "ibias": "ibf",
                         **TRIM, **SUPPLY}),
    "xgq": ("gm_q", {"inp": "wp", "inn": "wn", "outp": "wp", "outn": "wn", "ibias": "ibq",
                     **Q_TRIM, **SUPPLY}),
    "xgb0": ("gm_feed", {"inp": "up", "inn": "un", "outp": "xp", "outn": "xn", "vcm": "vcm", "ibias": "ib0",
                         **SUPPLY}),
    "xgb1": ("gm_feed", {"inp": "up", "inn": "un", "outp": "wn", "outn": "wp", "vcm": "vcm", "ibias": "ib1",
                         **SUPPLY}),
    "xmim": ("mim_int", {"xp": "xp", "xn": "xn", "wp": "wp", "wn": "wn", "vss": "vss"}),
}

BLOCKS = {"biquad": (BIQUAD_PORTS, BIQUAD)}
