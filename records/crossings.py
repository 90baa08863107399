#!/usr/bin/env python3
# Crossings report from signoff sim logs

import argparse
import pathlib
import re
import sys

ROW = re.compile(r"^row (\S+), (.*)$")
FIGURES = re.compile(r"^(\w+) (\S+)( [^:]*)?: (.*)$")


def read_log(path):
    """Return the figure lines and the row lines that signoff sim printed."""
    figures, rows = [], []
    for line in path.read_text().splitlines():
        match = ROW.match(line)
        if match:
            rows.append((match.group(1), match.group(2)))
            continue
        match = FIGURES.match(line)
        if match and "=" in match.group(4):
            where = (match.group(2) + (match.group(3) or "")).strip()
            figures.append((match.group(1), where, match.group(4)))
    return figures, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--label", required=True, help="the run that made the logs")
    parser.add_argument("--out", required=True)
    parser.add_argument("logs", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)

    # collect every log, a missing or empty one stops the report
    sections = []
    for path in args.logs:
        if not path.exists():
            sys.exit(f"crossings: {path} is missing")
        figures, rows = read_log(path)
        if not figures and not rows:
            sys.exit(f"crossings: {path} holds no figure and no row, the run failed")
        sections.append((path.stem, figures, rows))
        print(f"crossings: {path.name}, {len(figures)} figure lines, {len(rows)} rows")

    # write the tables
    text = ["Crossings", "=========", "",
            "These figures come from `make crossings`, which runs the sp, noise, dc and startup benches "
            "once at each crossing of the specification's ranges, on the three drawn leaves as extracted, with the "
            "lines read back from the drawn lna_core. The verdict column is the one that signoff sim printed for each row. "
            f"Run: {args.label}.", ""]
    for name, figures, rows in sections:
        title = name.replace("_", " ")
        text += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                 "   * - bench and conditions", "     - figures"]
        for bench, where, values in figures:
            text += [f"   * - {bench} {where}", f"     - {values.replace(', ', ' ')}"]
        text += ["", ".. list-table::", "   :header-rows: 1", "", "   * - row", "     - verdict"]
        for row, verdict in rows:
            text += [f"   * - {row}", f"     - {verdict}"]
        text.append("")
    pathlib.Path(args.out).write_text("\n".join(text))
    print(f"crossings: wrote {args.out}")


if __name__ == "__main__":
    main()
