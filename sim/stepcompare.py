# =============================================================================
# stepcompare.py  Bench figures at two maximum steps, side by side
# =============================================================================
import argparse
import re
import sys
from pathlib import Path

# figures that the specification's rows read, a list a bench, and the
# settling run's own (make settle-check), which sets no row but is printed
ROWS = {
    "osc": ["range_low_ghz", "range_high_ghz", "band_overlap_pct", "order_states_decoded", "release_order_ok",
            "drift_margin_pct"],
    "spacing": ["worst_error_ps"],
    "model": ["bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"],
    "loop": ["locked", "offset_slope_ps_per_cycle", "static_phase_error_ps", "ref_spur_dbc", "power_mw"],
    "step": ["model_error_pct", "model_error_rel_pct"],
    "settle": ["settle_locked", "settle_slope_ps_per_cycle", "settle_offset_ps", "settle_vctrl_v"],
}
# A time may move 0.3 ps and a percentage 0.1 points; any other figure 0.1 % of itself.
TIME_LIMIT = 0.3
POINTS_LIMIT = 0.1
RELATIVE_LIMIT = 0.1
FIGURE = re.compile(r"(?m)^(\w+)\s+=\s+(\S+)\s*$")


def figures(log):
    """{name: value} of the figures of a bench's command log; a value that is not a number fails."""
    found = {}
    for name, text in FIGURE.findall(Path(log).read_text(errors="replace")):
        try:
            found[name] = float(text)
        except ValueError:
            raise ValueError(f"{log}: figure {name} reads {text!r}, not a number") from None
    return found


def change(name, reference, other):
    """(change, limit, unit) of a figure between the reference step and the other."""
    if name.endswith("_ps") or "_ps_" in name:
        return other - reference, TIME_LIMIT, "ps"
    if name.endswith("_pct"):
        return other - reference, POINTS_LIMIT, "points"
    if reference == 0:
        return (0.0 if other == 0 else float("inf")), RELATIVE_LIMIT, "%"
    return 100 * (other - reference) / abs(reference), RELATIVE_LIMIT, "%"


def compare(bench, reference_log, other_log):
    """[(name, reference, other, change, limit, unit, within)] for every row figure of the bench.

    A figure missing from either log gives None values and is not within."""
    if bench not in ROWS:
        raise ValueError(f"no row figures are named for bench {bench}")
    reference, other = figures(reference_log), figures(other_log)
    rows = []
    for name in ROWS[bench]:
        if name not in reference or name not in other:
            rows.append((name, reference.get(name), other.get(name), None, None, None, False))
            continue
        moved, limit, unit = change(name, reference[name], other[name])
        rows.append((name, reference[name], other[name], moved, limit, unit, abs(moved) <= limit))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="row figures of a bench at two maximum steps")
    parser.add_argument("bench")
    parser.add_argument("reference", help="command log at 1 ps")
    parser.add_argument("other", help="command log at the bench's own step")
    args = parser.parse_args(argv)
    try:
        rows = compare(args.bench, args.reference, args.other)
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, one, two, moved, limit, unit, within in rows:
        if moved is None:
            print(f"{name:<28} {one!s:>12} {two!s:>12}  missing")
        else:
            print(f"{name:<28} {one:>12.6g} {two:>12.6g}  {moved:+9.4f} {unit:<6} "
                  f"limit {limit:g}  {'within' if within else 'MOVED'}")
    return 0 if all(row[-1] for row in rows) else 2


if __name__ == "__main__":
    sys.exit(main())
