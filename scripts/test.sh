#!/usr/bin/env bash
# The project's test command (README): fast unit tests; the not-yet-met list; the whole CI's last
# measured time against the brief's 60 minutes (finetank.budget: the project row); then every block's
# short flow (finetank.flow ci: netlist, layout with DRC/LVS/checks, extraction, the block's own
# stages, the benches at the spec's check points in every view, the spec check against the list,
# the planted faults beside their controls, the datasheet); then the tool-marked tests, which read
# the flow's outputs; the list again at the end. Prints each stage's time; exits non-zero if any
# stage fails.
set -uo pipefail
cd "$(dirname "$0")/.."
PY=.venv/bin/python
export PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=${PDK:-sky130A} OMP_NUM_THREADS=1 OMP_WAIT_POLICY=PASSIVE
T0=$(date +%s)
fail=0
stage() {
  local name=$1; shift
  local t=$(date +%s)
  echo "=== stage $name: $*"
  if "$@"; then echo "=== stage $name: ok ($(( $(date +%s) - t )) s)"
  else echo "=== stage $name: FAILED ($(( $(date +%s) - t )) s)"; fail=1; fi
}
stage unit    $PY -m pytest -q -m "not ngspice and not magic and not klayout and not netgen"
stage notmet  $PY -m finetank.notmet
stage citime  $PY -m finetank.budget
stage spec    $PY -m finetank.spec
stage brief   $PY -m finetank.brief
for b in $(ls blocks/*/spec.yaml | xargs -n1 dirname | xargs -n1 basename); do
  stage "block-$b" $PY -m finetank.flow ci --block "$b"
done
stage tools   $PY -m pytest -q -m "ngspice or magic or klayout or netgen"
$PY -m finetank.notmet
echo "=== total $(( $(date +%s) - T0 )) s"
exit $fail
