#!/usr/bin/env python3
"""Print an ngspice header that loads the kit and its standard cells at one corner, for block benches run outside signoff."""
import os
import sys

CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical"),
    "ss_cold": ("ss", 1.62, -40, "high", "high"),
    "ff_hot": ("ff", 1.98, 85, "low", "low"),
    "ss_hot": ("ss", 1.62, 85, "high", "high"),
    "ff_cold": ("ff", 1.98, -40, "low", "low"),
    "ff_low_hot": ("ff", 1.62, 85, "low", "low"),
    "ss_cold_rc_low": ("ss", 1.62, -40, "low", "low"),
    "ff_hot_rc_high": ("ff", 1.98, 85, "high", "high"),
}


def header(name, vdd=None, mismatch=False):
    process, nominal_vdd, temp, res, cap = CORNERS[name]
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        sys.exit("corner.py: PDK_ROOT is not set")
    root = os.path.join(kit, "sky130A/libs.tech/combined")
    res_word = "nom" if res == "typical" else res
    cap_word = "nom" if cap == "typical" else cap
    lines = [
        f"* {name}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    for part in [f"parameters_fet_{process}", f"parameters_res_{res_word}", f"parameters_cap_{cap_word}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"]:
        lines.append(f".include {root}/continuous/{part}.spice")
    lines.append(f".include {root}/corners/{process}.spice")
    lines.append(f".include {root}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {root}/rescap/res_{res}__cap_{cap}.spice")
    lines.append(f".include {root}/rescap/res_{res}__cap_{cap}__lin.spice")
    lines.append(f".include {kit}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd if vdd is not None else nominal_vdd}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    words = [word for word in sys.argv[1:] if word != "--mismatch"]
    if not words or words[0] not in CORNERS:
        sys.exit(f"usage: corner.py {{{'|'.join(CORNERS)}}} [vdd] [--mismatch]")
    supply = float(words[1]) if len(words) > 1 else None
    sys.stdout.write(header(words[0], supply, "--mismatch" in sys.argv))
