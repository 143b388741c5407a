"""A copy of the kit's standard-cell Verilog that Icarus can run, for the gate-level power run.

The specify blocks go and the flops read their pins directly, since Icarus refuses the blocks and
only a timing check drives the delayed_* nets. Each register's outputs get 0.1 ns, so that the
zero-delay clock tree never lets a register see its neighbour's new value on the same edge.
"""

import re
import sys
from pathlib import Path

CLOCK_TO_OUTPUT_NS = 0.1
SPECIFY = re.compile(r"^\s*specify\b.*?^\s*endspecify\b[^\n]*\n", re.S | re.M)
MODULE = re.compile(r"^module\b.*?^endmodule\b", re.S | re.M)
REGISTER = re.compile(r"\bihp_(dff|latch)\w*\s*\(")
OUTPUT_BUFFER = re.compile(r"^(\s*)buf\s*\((Q|Q_N)\s*,", re.M)


def convert(text):
    text = SPECIFY.sub("", text)
    # The delayed nets become the pins themselves; their declaration goes.
    text = re.sub(r"^\s*wire\s+delayed_\w+(\s*,\s*delayed_\w+)*\s*;\s*\n", "", text, flags=re.M)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)

    def registers_late(match):
        body = match.group(0)
        if REGISTER.search(body):
            body = OUTPUT_BUFFER.sub(rf"\1buf #{CLOCK_TO_OUTPUT_NS} (\2,", body)
        return body

    converted = MODULE.sub(registers_late, text)
    if "delayed_" in converted or "specify" in converted:
        raise ValueError("the copy still holds a delayed net or a specify block")
    return converted


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        text = Path(argv[1]).read_text()
        Path(argv[2]).write_text(convert(text))
    except (OSError, ValueError) as error:
        print(f"gl_models: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
