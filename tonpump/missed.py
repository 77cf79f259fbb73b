"""Print the project's missed test cases from pytest's JUnit XML: each failed or erroring case, by name.

A missed case stays in the suite and on this list; it does not fail the run. The command exits non-zero only
when the report is missing or unreadable (a check that can't run is never a pass).
"""

from __future__ import annotations

import sys
import xml.etree.ElementTree as ET


def missed(path: str) -> tuple[int, list[str]]:
    root = ET.parse(path).getroot()
    cases = root.iter("testcase")
    total = 0
    misses = []
    for case in cases:
        total += 1
        name = f"{case.get('classname', '')}::{case.get('name', '')}"
        for kind in ("failure", "error"):
            node = case.find(kind)
            if node is not None:
                first = (node.get("message") or "").splitlines()[:1]
                misses.append(f"{name} ({kind}: {first[0] if first else 'no message'})")
    return total, misses


def main(argv: list[str]) -> int:
    path = argv[1] if len(argv) > 1 else "build/test/pytest.xml"
    try:
        total, misses = missed(path)
    except (OSError, ET.ParseError) as err:
        print(f"missed cases: cannot read {path}: {err}", file=sys.stderr)
        return 1
    if total == 0:
        print(f"missed cases: {path} holds no test case", file=sys.stderr)
        return 1
    print(f"---- missed test cases: {len(misses)} of {total} ----")
    for line in misses:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
