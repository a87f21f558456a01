#!/usr/bin/env python3
"""Writes the README's results table (generator of the part of README.md between the markers).

    python3 doc/results.py RUN_FOLDER [RUN_FOLDER ...] "RUN DESCRIPTION"

A RUN_FOLDER is the folder of a `signoff run` (build/signoff/simrel, build/signoff/simrel_dac, ...); its
spec/table.md, which signoff writes for datasheets, is copied into README.md as it is, under the
configuration's name, after a line naming the run. Nothing is computed here: every figure is signoff's.
"""
import os
import sys

BEGIN = "<!-- results: written by doc/results.py; do not edit by hand -->"
END = "<!-- end of results -->"


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    tables = []
    for folder in argv[1:-1]:
        table_path = os.path.join(folder, "spec", "table.md")
        if not os.path.isfile(table_path):
            print(f"results: no {table_path}", file=sys.stderr)
            return 1
        table = open(table_path).read().strip()
        if not table.startswith("|"):
            print(f"results: {table_path} holds no table", file=sys.stderr)
            return 1
        name = os.path.basename(os.path.normpath(folder))
        tables.append(f"`signoff/{name}.toml`:\n\n{table}")
    readme_path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "README.md")
    readme = open(readme_path).read()
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        print("results: README.md must hold each marker once", file=sys.stderr)
        return 1
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    body = "\n\n".join(tables)
    block = f"{BEGIN}\n{argv[-1]}\n\n{body}\n{END}"
    open(readme_path, "w").write(head + block + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
