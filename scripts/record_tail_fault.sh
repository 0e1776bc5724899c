#!/usr/bin/env bash
# runs the function bench at typ on a copy with the tail fault applied, and keeps its figures
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
copy=$root/build/tail_fault
rm -rf "$copy"
mkdir -p "$copy"
git -C "$root" ls-files -z | (cd "$root" && xargs -0 cp --parents -t "$copy")
ln -s "$root/.venv" "$copy/.venv"
cd "$copy"
patch -p1 < tests/faults/tail_open.patch
make extracted >/dev/null
signoff sim signoff/kanrise.toml function --corner typ --samples 0 > sim.log 2>&1 || true
run=build/signoff/kanrise.sim.function/spec/function/typ
{
  echo "function bench at typ with tests/faults/tail_open.patch applied"
  echo "made by scripts/record_tail_fault.sh"
  echo
  SIGNOFF_DIR=$run .venv/bin/python benches/function_post.py
  echo
  echo "largest |vout| over the run, V:"
  .venv/bin/python -c "import numpy as n; d=n.loadtxt('$run/function.txt', skiprows=1); print(abs(d[:,1]).max())"
} > "$root/doc/tail_fault_run.txt"
cat "$root/doc/tail_fault_run.txt"
