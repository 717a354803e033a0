#!/usr/bin/env python3
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record_runs  # noqa: E402
import slack_report  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("ss_cold", "ss_hot")
PERIOD = 2.5  # ns
COLUMNS = [("missing_codes", "missing codes", "{:g}"), ("code_error_max", "code error (codes)", "{:g}"),
           ("inl_fit_lsb", "best-fit INL (LSB)", "{:.3f}"), ("full_scale_vpp", "full scale (Vpp)", "{:.3f}"),
           ("min_hits", "fewest hits", "{:g}"), ("decision_ns", "sample to decision (ns)", "{:.2f}"),
           ("t_setup_ns", "t setup (ns)", "{:.2f}"), ("t_hold_ns", "t hold (ns)", "{:.2f}"),
           ("cpu_minutes", "CPU minutes", "{:.1f}")]


def limit(name, key, config=ROOT / "signoff" / "murflash.toml"):
    """A bound of one of the design's own rows."""
    for row in tomllib.loads(Path(config).read_text()).get("spec", []):
        if row["name"] == name:
            return float(row[key])
    raise record_runs.RecordError(f"{config} has no row {name}")


def corner_figures(runs):
    """Figures of the ramp400 bench at each corner, as numbers; a corner without figures maps to None."""
    figures = {corner: None for corner in CORNERS}
    for bench, where, values in runs:
        if bench == "ramp400" and where in figures:
            if figures[where] is not None:
                raise record_runs.RecordError(f"two runs of ramp400 at {where}")
            figures[where] = {name: float(value) for name, value in values.items()}
    return figures


def figure_table(figures):
    lines = ["| corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---|" + "---|" * len(COLUMNS)]
    for corner, values in figures.items():
        if values is None:
            lines.append(f"| {corner} | " + " | ".join(["failed"] * len(COLUMNS)) + " |")
            continue
        cells = [form.format(values[name]) if name in values else "not read" for name, _, form in COLUMNS]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def encoder_lines(timing):
    slow, fast = timing["slow_2p5"], timing["fast_2p5"]
    path = slow["paths"]["setup"]
    lines = ["| corner | setup (ns) | hold (ns) | recovery (ns) | removal (ns) | setup from t (ns) |",
             "|---|---|---|---|---|---|"]
    for report in (slow, fast):
        lines.append(f"| {report['corner']} | " + " | ".join(
            f"{report['paths'][check]['slack']:+.3f}" for check in slack_report.PATHS) + " |")
    lines += ["", f"The worst setup path at the slow corner runs from {path['start']} to {path['end']} through "
                  f"{path['depth']} cells and arrives at {path['arrival']:.3f} ns against {path['required']:.3f} ns."]
    return lines


def limits(figures, timing, inl_limit, arrival):
    """A verdict on the mode, then one bullet for each stage that could limit it, judged from the figures."""
    slow = timing["slow_2p5"]
    setup, recovery = slow["paths"]["setup"]["slack"], slow["paths"]["recovery"]["slack"]
    input_slack = slow["paths"]["input"]["slack"]
    budget = PERIOD / 2 - arrival
    ran = {corner: values for corner, values in figures.items() if values is not None}
    missing = {corner: values.get("missing_codes") for corner, values in ran.items()}
    encoder_fails = setup < 0 or recovery < 0

    if len(ran) < len(figures) or any(count is None or count > 0 for count in missing.values()):
        verdict = "The mode fails in simulation: " + ", ".join(
            f"{corner} {'gave no figures' if corner not in ran else f'misses {missing[corner]:g} codes'}"
            for corner in figures if corner not in ran or missing[corner])
        lines = [verdict + ("." if not encoder_fails else ", and the encoder misses 2.5 ns as well."), ""]
    elif encoder_fails:
        lines = ["The ramps meet no_missing_code_400 at both corners, but the mode fails, because the routed encoder "
                 "misses 2.5 ns at the slow corner. The ramps cannot show this, as the encoder runs there as RTL "
                 "in d_cosim.", ""]
    else:
        lines = ["The ramps meet no_missing_code_400 at both corners and the encoder meets 2.5 ns.", ""]

    if encoder_fails:
        path = slow["paths"]["setup"]
        lines.append(
            f"- Encoder: the netlist placed and routed for 3.33 ns misses 2.5 ns at the slow corner by "
            f"{-min(setup, recovery):.3f} ns (setup {setup:+.3f} ns from {path['start']} to {path['end']} through "
            f"{path['depth']} cells, reset recovery {recovery:+.3f} ns). Closing it takes one more register stage, "
            "and so one more clk_dig cycle of latency (Design notes, Converter).")
    else:
        lines.append(f"- Encoder: it meets 2.5 ns at both corners (worst setup {setup:+.3f} ns).")

    for corner, values in ran.items():
        if "t_setup_ns" not in values:
            lines.append(f"- Latch and level shifter at {corner}: the margin of t was not read.")
            continue
        late = budget - values["t_setup_ns"]
        estimate = input_slack - max(late, 0.0)
        text = (f"- Latch and level shifter at {corner}: the last thermometer line settles {values['t_setup_ns']:.2f} ns "
                f"before clk_dig rises, against the {budget:.2f} ns that the flow's input delay on t leaves at 2.5 ns. ")
        if late > 0:
            text += (f"With t {late:.2f} ns later than the flow assumes, the setup slack from t at the slow corner "
                     f"falls from {input_slack:+.3f} to about {estimate:+.3f} ns")
            text += (", so the latches do not limit the mode yet. " if estimate >= 0 else
                     ", so the latches limit the mode. ")
            text += ("Delaying clk_dig by about 0.2 ns would give them room, as t then holds "
                     f"{values['t_hold_ns']:.2f} ns after each rising edge.")
        else:
            text += "The latches do not limit the mode."
        lines.append(text)

    shorter = (1 / 0.3 - PERIOD) / 2
    for corner, values in ran.items():
        inl = values.get("inl_fit_lsb")
        if inl is None:
            text = "the thresholds could not be read, because codes are missing"
        elif inl > inl_limit:
            text = (f"the best-fit INL of {inl:.3f} LSB exceeds the {inl_limit:g} LSB that the design holds at "
                    "300 MS/s, which no row holds at 400 MS/s")
        else:
            text = f"the best-fit INL of {inl:.3f} LSB is within the {inl_limit:g} LSB held at 300 MS/s"
        decision = (f"the latches decide {values['decision_ns']:.2f} ns after the sampling edge, {shorter:.2f} ns "
                    "sooner than at 300 MS/s, and " if "decision_ns" in values else "")
        lines.append(f"- T/H and preamplifiers at {corner}: {decision}{text}.")
    if any(values.get("inl_fit_lsb", 0) > inl_limit for values in ran.values()):
        lines.append("  Closing this needs faster settling of the preamplifiers, or a hold phase longer than "
                     "half the period with a faster track, as the whole 2.5 ns is shared by both.")

    for corner, values in figures.items():
        if values is None:
            lines.append(f"- {corner}: the ramp failed and gave no figure, so nothing is judged there.")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: ramp400_record.py COMMAND LOG", file=sys.stderr)
        return 2
    command, log = argv
    try:
        runs, rows, verdict = record_runs.read_log(log)
        figures = corner_figures(runs)
        timing = slack_report.read_timing()
        lines = [
            "# Converter at 400 MS/s", "",
            "The converter runs unchanged from a 2.5 ns clock, with the extracted array and the encoder in "
            "d_cosim. The stretch row no_missing_code_400 holds it to no missing code at ss_cold and ss_hot. "
            "Each ramp runs as two halves side by side. signoff names the runs after their schematic cells, while "
            "each run's cells.spice holds the extracted array. This file is generated by "
            "scripts/ramp400_record.py (make ramp400) from the results of this command and from the encoder's "
            "timing reports:", "",
            "```", command, "```", "",
            "## Ramps", "",
            *figure_table(figures), "",
            "Sample to decision is the median time from the fall of phi1e to the rise of clk_latch, which the "
            "held sample has to settle through both preamplifiers. t setup is the shortest time from a change "
            "of any thermometer line to the next rise of clk_dig, and t hold the shortest from the rise before it.",
            "",
            "## Encoder at 2.5 ns", "",
            *encoder_lines(timing), "",
            "## What limits the mode", "",
            *limits(figures, timing, limit("ramp_inl_fit", "max"), slack_report.t_arrival()), "",
            "## Rows", "",
            *record_runs.row_list(rows), "", *verdict,
        ]
    except (record_runs.RecordError, slack_report.ReportError, OSError, ValueError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
