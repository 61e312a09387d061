#!/usr/bin/env python3
"""Write the ngspice header of one corner of the specification (models, temperature, parameters).

It mirrors what the sign-off command gives a bench in $SIGNOFF_HEADER, for block decks run while
designing: python3 benches/header.py tt [--temp T] > header.sp
"""
import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def header(corner_name, temp=None, vdd=None):
    limits = tomllib.loads((ROOT / "signoff" / "ilcm.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    if corner_name not in corners:
        raise SystemExit(f"header.py: no corner {corner_name!r} in the specification's limits")
    corner = corners[corner_name]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/{MODELS[corner['process']]}",
             ".option seed=1",
             f".temp {corner['temp'] if temp is None else temp}",
             f".param vdd={corner['vdd'] if vdd is None else vdd}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args()
    sys.stdout.write(header(args.corner, args.temp, args.vdd))
