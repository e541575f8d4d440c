# =============================================================================
# steps.py  First closed loop, one block at a time on transistors
# =============================================================================
import os
import re
import subprocess
import sys

STEPS = [
    ("none", "pfd cp loopcap bias tro c2c release div2 count789"),
    ("PFD", "cp loopcap bias tro c2c release div2 count789"),
    ("PFD, pumps, C1", "bias tro c2c release div2 count789"),
    ("PFD, pumps, C1, divider, counter", "bias tro c2c release"),
    ("PFD, pumps, C1, divider, counter, bias", "tro c2c release"),
    ("all but the rings", "tro"),
    ("all", ""),
]
FIGURES = ("locked", "static_phase_error_ps", "first_offset_ps", "cpu_minutes")


def run(corner, behavioural):
    """One loop bench through signoff with the named blocks behavioural; its figures."""
    environment = os.environ | {"PHORX_BEHAVIOURAL": behavioural}
    done = subprocess.run(["signoff", "sim", "signoff/pll.toml", "loop", "--corner", corner],
                          env=environment, capture_output=True, text=True)
    found = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", done.stdout.split("\n", 1)[0]))
    return {name: found.get(name, "none") for name in FIGURES}


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    print("| step | on transistors | locked | static error, ps | first offset, ps | CPU minutes |")
    print("|---|---|---|---|---|---|")
    for number, (label, behavioural) in enumerate(STEPS):
        figures = run(corner, behavioural)
        print(f"| {number} | {label} | " + " | ".join(figures[name] for name in FIGURES) + " |", flush=True)


if __name__ == "__main__":
    main()
