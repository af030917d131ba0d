#!/usr/bin/env bash
# Writes tests/faults/ring_dummy_removed.patch from the tiler as it stands; run it from the
# project's root whenever celvo/compiler/caparray.py moves the lines the patch touches.
set -euo pipefail
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/celvo/compiler" "$work/b/celvo/compiler"
cp celvo/compiler/caparray.py "$work/a/celvo/compiler/"
cp celvo/compiler/caparray.py "$work/b/celvo/compiler/"
python3 - "$work/b/celvo/compiler/caparray.py" <<'EOF'
import sys
path = sys.argv[1]
text = open(path).read()
old = """    for unit in units:
        top_cell.insert(db.CellInstArray("""
new = """    for unit in units:
        if (unit.column, unit.row) == (0, 2):
            continue
        top_cell.insert(db.CellInstArray("""
if old not in text:
    sys.exit("ring_dummy_removed.sh: the unit loop of tile() is not where the patch expects it")
open(path, "w").write(text.replace(old, new))
EOF
{
  echo "Deliberate test bug for the fault ring_dummy_removed: the tiler leaves out the ring"
  echo "dummy at column 0, row 2 (the left ring column) of every array it draws. The netlist"
  echo "keeps all its dummies. Applied to a copy of the project by signoff, never to the product."
  echo "Written by tests/faults/ring_dummy_removed.sh."
  echo
  (cd "$work" && diff -u --label a/celvo/compiler/caparray.py --label b/celvo/compiler/caparray.py \
    a/celvo/compiler/caparray.py b/celvo/compiler/caparray.py) || true
} > tests/faults/ring_dummy_removed.patch
