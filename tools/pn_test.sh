#!/bin/bash
set -u
if [ $# -lt 1 ]; then
  echo "usage: pn_test.sh DIR [PATCH...]" >&2
  exit 2
fi
dir=$1
shift
root=$(pwd)
missed=0

# tree NAME [PATCH]: a copy of the measurement code with the tank decks simulated in it
# (the lossy-capacitor deck in tune/, because pn_isf writes fixed file names)
tree() {
  local copy=$dir/$1
  rm -rf "$copy"; mkdir -p "$copy/benches" "$copy/tests"
  cp -r benches/lib "$copy/benches/"; cp -r tools "$copy/"; cp -r tests/cases "$copy/tests/"
  if [ -n "${2:-}" ] && ! patch -s -p1 -d "$copy" < "$2"; then
    echo "slip $1: patch does not apply"; return 1
  fi
  # a slip in tools/ alone reads the clean tree's runs
  mkdir -p "$copy/tune"
  if [ -n "${2:-}" ] && ! grep -q '^+++ b/' <(grep '^+++ ' "$2" | grep -v '^+++ b/tools/'); then
    cp "$dir"/clean/{pn_tank.log,pn_ref.txt,pn_imp.txt} "$copy/"
    cp "$dir"/clean/tune/{pn_tank.log,pn_ref.txt,pn_imp.txt} "$copy/tune/"
  else
    (cd "$copy" && ngspice -b tests/cases/pn_tank.sp > pn_tank.log 2>&1)
    (cd "$copy/tune" && ngspice -b ../tests/cases/pn_tank_tune.sp > pn_tank.log 2>&1)
  fi
  PN_TREE=$root/$copy python3 -m unittest tests.test_phase_noise > "$copy/test.log" 2>&1
}

# CLEAN TREE
if tree clean; then
  echo "pn_tank: $(grep -oE 'Ran [0-9]+ tests' "$dir/clean/test.log"), all pass"
else
  tail -30 "$dir/clean/test.log"
  echo "pn_tank: the clean tree fails (log: $dir/clean/test.log)"; missed=$((missed + 1))
fi
grep -E '^(gamma_rms|q_max_fc|pn_1mhz_dbc) = ' <(cd "$dir/clean" && python3 tools/phase_noise.py isf \
  --ref pn_ref.txt --imp pn_imp.txt --log pn_tank.log --loop 'lt#branch' --coil nl tn 'lt#branch' --temp 27 2>/dev/null)
grep -E '^(tune_loss_us|share_tune_pct|pn_1mhz_dbc) = ' <(cd "$dir/clean/tune" && python3 ../tools/phase_noise.py isf \
  --ref pn_ref.txt --imp pn_imp.txt --log pn_tank.log --loop 'lt#branch' --coil nl tn 'lt#branch' --temp 27 \
  --tune 'vprp#branch' 'vprn#branch' 2>/dev/null)

# DELIBERATE TEST BUGS
for patch in "$@"; do
  slip=$(basename "$patch" .patch)
  if [ ! -f "$patch" ]; then
    echo "slip $slip: no file $patch"; missed=$((missed + 1)); continue
  fi
  if tree "$slip" "$patch"; then
    echo "slip $slip not caught (log: $dir/$slip/test.log)"; missed=$((missed + 1))
  elif grep -qE '^(FAIL|ERROR):' "$dir/$slip/test.log"; then
    echo "slip $slip caught: $(grep -m 1 -E '^(FAIL|ERROR):' "$dir/$slip/test.log")"
  else
    echo "slip $slip: no failing test in its log (log: $dir/$slip/test.log)"; missed=$((missed + 1))
  fi
done

echo "pn_tank: $# slips, $missed missed"
[ "$missed" -eq 0 ]
