"""Tables of the crossing runs, from the lines that `signoff sim` prints."""
import re
import sys
from pathlib import Path

RUN = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
MORE = re.compile(r"^(\w+=\S+) and \d+ more$")
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def parse(text, folder=None):
    """Runs and rows of a `signoff sim` log. Where the log shortens a run's figures to
    "and N more", they are read in full from that run's own logs under folder."""
    runs = {}
    rows = []
    for line in text.splitlines():
        line = line.strip()
        row = ROW.match(line)
        if row:
            rows.append((row.group(1), row.group(2)))
            continue
        run = RUN.match(line)
        if not run:
            continue
        bench, corner, rest = run.groups()
        if rest.startswith("ngspice:") or "=" not in rest:
            runs[(bench, corner)] = rest
            continue
        figures = {}
        items = rest.split(", ")
        shortened = MORE.match(items[-1])
        if shortened:
            items[-1] = shortened.group(1)
        for item in items:
            pair = FIGURE.match(item)
            if not pair:
                raise ValueError(f"{bench} {corner}: unreadable figure {item!r}")
            figures[pair.group(1)] = pair.group(2)
        if shortened:
            figures.update(printed_figures(folder, bench, corner))
        runs[(bench, corner)] = figures
    if not runs:
        raise ValueError("no run lines found")
    return runs, rows


def printed_figures(folder, bench, corner):
    if folder is None:
        raise ValueError(f"{bench} {corner}: the log shortens the figures and no run folder is given")
    figures = {}
    for log in ("run.log", "post.log"):
        path = Path(folder) / bench / corner / log
        if path.exists():
            figures.update(PRINTED.findall(path.read_text()))
    if not figures:
        raise ValueError(f"{bench} {corner}: no figures in {Path(folder) / bench / corner}")
    return figures


def stop_reason(message):
    found = re.search(r"(Timestep too small); time = (\S+),.*node \"(\w+)\"", message)
    if found:
        return f"solver stop: {found.group(1).lower()} at {float(found.group(2)) * 1e6:.2f} us, node {found.group(3)}"
    return "failed: " + message.split("; see ")[0]


def table(header, body):
    widths = [max(len(cells[i]) for cells in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(c.ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(cells, widths)).rstrip() for cells in body]
    lines.append(rule)
    return "\n".join(lines)


def render(runs, rows):
    benches = list(dict.fromkeys(bench for bench, _ in runs))
    corners = list(dict.fromkeys(corner for _, corner in runs))
    out = []
    for bench in benches:
        names = []
        for corner in corners:
            result = runs.get((bench, corner))
            if isinstance(result, dict):
                names += [n for n in result if n not in names]
        body = [["run"] + [("ok" if isinstance(runs.get((bench, c)), dict)
                            else stop_reason(runs[(bench, c)]) if (bench, c) in runs else "not run")
                           for c in corners]]
        for name in names:
            body.append([name] + [runs[(bench, c)].get(name, "") if isinstance(runs.get((bench, c)), dict)
                                  else "" for c in corners])
        out += [bench, "~" * len(bench), "", table(["figure"] + corners, body), ""]
    if rows:
        body = [[name, verdict.split(" at ")[0] if "not measured" in verdict else verdict]
                for name, verdict in rows]
        out += ["Rows at the crossings", "~" * 21, "", table(["row", "verdict"], body), ""]
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: python3 -m tools.crossings SIM_LOG [RUN_FOLDER]")
    runs, rows = parse(Path(sys.argv[1]).read_text(), sys.argv[2] if len(sys.argv) == 3 else None)
    sys.stdout.write(render(runs, rows))


if __name__ == "__main__":
    main()
