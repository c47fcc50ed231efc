# The table of the pattern bench at every corner for doc/pattern.rst, from the post logs of one
# signoff sim run. A corner without its four figures fails the script.

import argparse
import re
import sys
from pathlib import Path

from aucell import corners

FIGURES = ("bit_errors", "least_read_mv", "slowest_read_ps", "least_stored_mv")
HEADER = ("corner", "bit errors", "least differential at the strobe (mV)", "slowest read delay (ps)",
          "least stored margin at the end (mV)")
LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


def figures(folder: Path) -> dict:
    log = folder / "post.log"
    if not log.is_file():
        raise ValueError(f"{log} does not exist")
    found = {name: value for name, value in LINE.findall(log.read_text(encoding="utf-8", errors="replace"))}
    missing = [name for name in FIGURES if name not in found]
    if "slowest_read_ps" in missing and "bit_errors" in found:
        found["slowest_read_ps"] = "never reached 100 mV"
        missing.remove("slowest_read_ps")
    if missing:
        raise ValueError(f"{log} prints no {missing[0]}")
    return found


def table(runs: Path, run: str) -> str:
    lines = [f".. Written by scripts/pattern_table.py from the run folders of {run}. Do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for index, heading in enumerate(HEADER):
        lines.append(f"   {'* -' if index == 0 else '  -'} {heading}")
    for name in corners.load():
        found = figures(runs / name)
        lines.append(f"   * - {name}")
        lines += [f"     - {found[figure]}" for figure in FIGURES]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="pattern_table.py")
    parser.add_argument("runs", type=Path, help="folder of the pattern bench's run folders, one a corner")
    parser.add_argument("out", type=Path, help="table to write")
    parser.add_argument("--run", required=True, help="the command and commit that made the runs")
    arguments = parser.parse_args(argv)
    try:
        text = table(arguments.runs, arguments.run)
    except (ValueError, corners.CornerError) as error:
        print(f"pattern_table.py: error: {error}", file=sys.stderr)
        return 2
    arguments.out.write_text(text, encoding="utf-8")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
