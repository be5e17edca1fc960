"""Extracted gm_cell figures at tt that the sizing's calibrations are checked against

Run after any change to the layout of gm_cell, once signoff run has extracted it:
    python3 -m mesta.extracted
It runs the gm and gm_int benches at tt on the extracted netlist with signoff sim and writes
data/gm_cell_extracted_tt.csv.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
OUTPUT = REPOSITORY / "data" / "gm_cell_extracted_tt.csv"
CONFIG = "signoff/bpdsm.toml"
BENCHES = {"gm": ("gm_us", "gout_us", "idd_ua", "gm_lin_err_pct", "q_intrinsic"),
           "gm_int": ("int_loss_pct", "int_exc_deg")}
UNITS = {"gm_us": "uS", "gout_us": "uS", "idd_ua": "uA", "gm_lin_err_pct": "%", "q_intrinsic": "",
         "int_loss_pct": "%", "int_exc_deg": "deg"}
TIMEOUT_S = 900


class ExtractedError(Exception):
    pass


def parse(text, bench, corner="tt"):
    """The figures of one bench at one corner from what signoff sim prints ('gm tt: a=1, b=2')."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}: ")]
    if len(lines) != 1:
        raise ExtractedError(f"signoff sim printed {len(lines)} lines for {bench} at {corner}, not one")
    figures = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        match = re.fullmatch(r"(\w+)=([-+0-9.eE]+)", item.strip())
        if not match:
            raise ExtractedError(f"cannot read {item!r} of {bench} at {corner}")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in BENCHES[bench] if name not in figures]
    if missing:
        raise ExtractedError(f"{bench} at {corner} printed no {', '.join(missing)}")
    return {name: figures[name] for name in BENCHES[bench]}


def commit():
    """The commit that the work tree stands on, and whether it holds changes not committed yet."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPOSITORY, capture_output=True, text=True)
    if result.returncode != 0:
        return "unknown"
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPOSITORY,
                            capture_output=True, text=True)
    return result.stdout.strip() + (" with changes not yet committed" if status.stdout.strip() else "")


def write(figures, path, base):
    lines = ["# written by python3 -m mesta.extracted from: "
             + " and ".join(f"signoff sim {CONFIG} {bench} --corner tt" for bench in BENCHES),
             f"# on the extracted gm_cell of the work tree at commit {base}; run it again after any layout change",
             "figure,value,unit"]
    lines += [f"{name},{value:.5g},{UNITS[name]}" for name, value in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mesta.extracted", description=__doc__.split("\n")[0])
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(arguments)
    figures = {}
    try:
        for bench in BENCHES:
            try:
                result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=REPOSITORY,
                                        capture_output=True, text=True, timeout=TIMEOUT_S)
            except FileNotFoundError as error:
                raise ExtractedError("signoff not found on PATH") from error
            except subprocess.TimeoutExpired as error:
                raise ExtractedError(f"signoff sim {bench} did not finish within {TIMEOUT_S} s") from error
            if result.returncode != 0:
                raise ExtractedError(f"signoff sim {bench} exited with {result.returncode}: {result.stderr.strip()[-300:]}")
            figures.update(parse(result.stdout, bench))
    except ExtractedError as error:
        print(f"extracted: FAIL {error}")
        return 1
    write(figures, options.output, commit())
    print(f"extracted: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
